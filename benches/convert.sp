* ORPSA convert: supply ramp, reset, calibration, ten DC inputs at code centres

.include ../spice/orpsa_core.spice
.include ../spice/sar_ctrl.spice
.include orpsa_fixture.spice

* defaults for a run by hand; the corner's own values come later and win
.param vdd=1.8 vref=1.2 vtrim=1.2 vcm=0.8 fclk=240e6 tctl=1.5n ttree=0
.param force=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.param tframe0={tclk + 7/fclk}
.param tcal={tframe0 + 5*frame + 8/fclk}
.param tstop={tframe0 + 16*frame + 3/fclk}

* input: +0.75 V through calibration, then codes 3 29 58 95 127 144 171 200 231 252
* each changes mid-way through the previous frame's fine phase
.param lsb={1.6/256}
.param c1={(3-127.5)*lsb} c2={(29-127.5)*lsb} c3={(58-127.5)*lsb} c4={(95-127.5)*lsb} c5={(127-127.5)*lsb}
.param c6={(144-127.5)*lsb} c7={(171-127.5)*lsb} c8={(200-127.5)*lsb} c9={(231-127.5)*lsb} c10={(252-127.5)*lsb}
.param t1={tcal} t2={tcal+frame} t3={tcal+2*frame} t4={tcal+3*frame} t5={tcal+4*frame}
.param t6={tcal+5*frame} t7={tcal+6*frame} t8={tcal+7*frame} t9={tcal+8*frame} t10={tcal+9*frame}
VINP_SRC vin_p 0 pwl(0 {vcm+0.375} {t1} {vcm+0.375} {t1+100p} {vcm+c1/2} {t2} {vcm+c1/2} {t2+100p}
+ {vcm+c2/2} {t3} {vcm+c2/2} {t3+100p} {vcm+c3/2} {t4} {vcm+c3/2} {t4+100p} {vcm+c4/2} {t5} {vcm+c4/2}
+ {t5+100p} {vcm+c5/2} {t6} {vcm+c5/2} {t6+100p} {vcm+c6/2} {t7} {vcm+c6/2} {t7+100p} {vcm+c7/2} {t8}
+ {vcm+c7/2} {t8+100p} {vcm+c8/2} {t9} {vcm+c8/2} {t9+100p} {vcm+c9/2} {t10} {vcm+c9/2} {t10+100p}
+ {vcm+c10/2})
VINN_SRC vin_n 0 pwl(0 {vcm-0.375} {t1} {vcm-0.375} {t1+100p} {vcm-c1/2} {t2} {vcm-c1/2} {t2+100p}
+ {vcm-c2/2} {t3} {vcm-c2/2} {t3+100p} {vcm-c3/2} {t4} {vcm-c3/2} {t4+100p} {vcm-c4/2} {t5} {vcm-c4/2}
+ {t5+100p} {vcm-c5/2} {t6} {vcm-c5/2} {t6+100p} {vcm-c6/2} {t7} {vcm-c6/2} {t7+100p} {vcm-c7/2} {t8}
+ {vcm-c7/2} {t8+100p} {vcm-c8/2} {t9} {vcm-c8/2} {t9+100p} {vcm-c9/2} {t10} {vcm-c9/2} {t10+100p}
+ {vcm-c10/2})
* Solver: reltol 1e-4 with a 0.1 pC charge tolerance and KLU. reltol 1e-3, used before, moved
* the cdac bench's sampled gain by 0.15 % (1.2 mV at the end codes against their 3.1 mV margin);
* the charge tolerance moves it by 0.013 %. No device bypass: it skips the charge update of
* devices whose terminals moved little, and lost charge on nodes held only by capacitance.
.option reltol=1e-4 chgtol=1e-13 klu
.tran 50p {tstop} 0 500p

.control
save v(vdda) v(vin_p) v(vin_n) v(xdut.sample) v(dvalid) v(cal_done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(trim_out4) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0)
run
let sample = v(xdut.sample)
write convert.raw v(vin_p) v(vin_n) sample v(dvalid) v(cal_done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
let high = v(vdda)/2
let code = 16*(v(trim_out4) gt high) + 8*(v(trim_out3) gt high) + 4*(v(trim_out2) gt high) + 2*(v(trim_out1) gt high) + (v(trim_out0) gt high)
let trim_code = code[length(code)-1]
print trim_code
.endc
.end
