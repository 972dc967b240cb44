* ORPSA sine: the assembly on a coherent near-Nyquist sine, 64 conversions after calibration

.include ../spice/orpsa_core.spice
.include ../spice/sar_ctrl.spice
.include orpsa_fixture.spice

* defaults for a run by hand; the corner's own values come later and win
.param vdd=1.8 vref=1.2 vtrim=1.2 vcm=0.8 fclk=240e6 tctl=1.5n ttree=0
.param force=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.param tframe0={tclk + 7/fclk}

* 31 periods in 64 conversions at -0.5 dBFS, running from time zero as in the model's bench;
* conversions start in frame 6, two are skipped, and the 64th word leaves at edge 1 of frame 72
.param samples=64 cycles=31 skip=2
.param fin={cycles/samples*fclk/12} amplitude={0.8*pow(10, -0.5/20)}
.param tstop={tframe0 + (6 + skip + samples)*frame + 3/fclk}
VINP_SRC vin_p 0 sin({vcm} {amplitude/2} {fin} 0 0 0)
VINN_SRC vin_n 0 sin({vcm} {-amplitude/2} {fin} 0 0 0)

* solver as the convert bench: reltol 1e-4, a 0.1 pC charge tolerance, KLU, no device bypass,
* a 500 ps step limit
.option reltol=1e-4 chgtol=1e-13 klu
.tran 50p {tstop} 0 500p

.control
save v(vin_p) v(vin_n) v(dvalid) v(cal_done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
write sine.raw v(vin_p) v(vin_n) v(dvalid) v(cal_done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
