* ORPSA test fixture: supplies, references, clock, reset and the hard block
* The deck that includes it drives vin_p and vin_n and sets the parameters below.

.param period={1/fclk} frame={12/fclk}
.param tclk=20n trst={tclk + 4.5/fclk}

* supply ramp and references; VREF through 10 ohm with 1 nF at the pin
VDDA vdda 0 pwl(0 0 10n {vdd})
VDDD vddd 0 pwl(0 0 10n {vdd})
VSRC_REF vref_src 0 pwl(0 0 10n {vref})
RREF vref_src vref 10
CREF vref 0 1n
VSRC_TRIM vtrim 0 pwl(0 0 10n {vtrim})

* clock and reset, 100 ps edges
VCLK clk 0 pulse(0 {vdd} {tclk} 100p 100p {0.5/fclk - 100p} {1/fclk})
VRST rst_n 0 pwl(0 0 {trst} 0 {trst + 100p} {vdd})

* trim pins
VFORCE trim_force 0 {force*vdd}
VTI4 trim_in4 0 {trim4*vdd}
VTI3 trim_in3 0 {trim3*vdd}
VTI2 trim_in2 0 {trim2*vdd}
VTI1 trim_in1 0 {trim1*vdd}
VTI0 trim_in0 0 {trim0*vdd}

* input through the source impedance
RINP vin_p vinp 200
RINN vin_n vinn 200

XDUT vinp vinn vref vtrim clk rst_n trim_force trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid cal_done
+ trim_out4 trim_out3 trim_out2 trim_out1 trim_out0 vdda 0 vddd 0 orpsa tctl={tctl}
+ ttree={ttree}

* output pins loaded as by the chip's wiring
CLD7 dout7 0 10f
CLD6 dout6 0 10f
CLD5 dout5 0 10f
CLD4 dout4 0 10f
CLD3 dout3 0 10f
CLD2 dout2 0 10f
CLD1 dout1 0 10f
CLD0 dout0 0 10f
CLDV dvalid 0 10f
CLCD cal_done 0 10f
CLT4 trim_out4 0 10f
CLT3 trim_out3 0 10f
CLT2 trim_out2 0 10f
CLT1 trim_out1 0 10f
CLT0 trim_out0 0 10f
