* ORPSA power: three conversion frames at the corner's clock, trim forced to code 16

.include ../spice/orpsa_core.spice
.include ../spice/sar_ctrl.spice
.include orpsa_fixture.spice

* defaults for a run by hand; the corner's own values come later and win
.param vdd=1.8 vref=1.2 vtrim=1.2 vcm=0.8 fclk=240e6 tctl=1.5n ttree=0
.param force=1 trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param tframe0={tclk + 7/fclk}
.param tfrom={tframe0 + frame} tto={tframe0 + 4*frame}

* input near a quarter of full scale, so both arrays switch either way
VINP_SRC vin_p 0 {vcm + 0.1953125}
VINN_SRC vin_n 0 {vcm - 0.1953125}

* Solver as in the convert bench
.option reltol=1e-4 chgtol=1e-13 klu
.tran 50p {tto + 1n} 0 500p

* supply currents over three whole frames, counted from frame 1; with a DC input every frame
* switches alike
.meas tran i_vdda avg i(VDDA) from={tfrom} to={tto}
.meas tran i_vref avg i(VSRC_REF) from={tfrom} to={tto}
.meas tran i_vtrim avg i(VSRC_TRIM) from={tfrom} to={tto}
.meas tran analog_mw param='-1e3*(i_vdda*vdd + i_vref*vref + i_vtrim*vtrim)'
.meas tran vdda_uw param='-1e6*i_vdda*vdd'
.meas tran vref_uw param='-1e6*i_vref*vref'
.meas tran vtrim_uw param='-1e6*i_vtrim*vtrim'
.end
