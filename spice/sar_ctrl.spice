* sar_ctrl: SAR controller (rtl/sar_ctrl.sv) in Icarus through d_cosim
* Needs .param vdd from the deck. CLKA is the analog core's clock (clk_analog), CLK through
* the controller's tree: ttree = CLK 50 % to CLKA 50 % less 52 ps (the bridges), tctl =
* CLKA 50 % to output 50 %, both for 100 ps CLK edges.

.subckt sar_ctrl CLK RST_N TRIM_FORCE TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ CBH3 CBH2 CBH1 CBH0 CBL3 CBL2 CBL1 CBL0 FBH3 FBH2 FBH1 FBH0 FBL3 FBL2 FBL1 FBL0 FDEC
+ CLKA SAMPLE XFER ENC ENF CAL RSTC RSTF SELC3 SELC2 SELC1 SELC0 SELF3 SELF2 SELF1 SELF0
+ T4 T3 T2 T1 T0 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID CAL_DONE
+ TRIM_OUT4 TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 VDDD params: tctl=1.5n ttree=0

* inputs, order = pins_in[24:0] (CLK enters the cosim through the tree below)
ain [CLK RST_N TRIM_FORCE TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ CBH3 CBH2 CBH1 CBH0 CBL3 CBL2 CBL1 CBL0 FBH3 FBH2 FBH1 FBH0 FBL3 FBL2 FBL1 FBL0 FDEC]
+ [d_clk d_rst_n d_force d_tin4 d_tin3 d_tin2 d_tin1 d_tin0
+ d_cbh3 d_cbh2 d_cbh1 d_cbh0 d_cbl3 d_cbl2 d_cbl1 d_cbl0
+ d_fbh3 d_fbh2 d_fbh1 d_fbh0 d_fbl3 d_fbl2 d_fbl1 d_fbl0 d_fdec] ctrl_in

* clock tree: the registers and CLK_ANALOG sit at its leaves, ttree after the pin. The
* routed tree puts CLK_ANALOG 1.83 ns after CLK at ss_n40C_1v60 and 0.65 ns at ff_n40C_1v95;
* 0 by default, since it moves the whole frame, core and controller alike, against CLK and
* the input only
atree d_clk d_clk_tree ctrl_tree
.model ctrl_tree d_buffer rise_delay={ttree} fall_delay={ttree} input_load=0
aclka [d_clk_tree] [CLKA] ctrl_out

* controller, order = pins_out[29:0]
actrl [d_clk_tree d_rst_n d_force d_tin4 d_tin3 d_tin2 d_tin1 d_tin0
+ d_cbh3 d_cbh2 d_cbh1 d_cbh0 d_cbl3 d_cbl2 d_cbl1 d_cbl0
+ d_fbh3 d_fbh2 d_fbh1 d_fbh0 d_fbl3 d_fbl2 d_fbl1 d_fbl0 d_fdec]
+ [d_sample d_xfer d_enc d_enf d_cal d_rstc d_rstf d_selc3 d_selc2 d_selc1 d_selc0
+ d_self3 d_self2 d_self1 d_self0 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_cal_done] ctrl_rtl

* outputs; TRIM_OUT is a second bridge on the T bits
aout [d_sample d_xfer d_enc d_enf d_cal d_rstc d_rstf d_selc3 d_selc2 d_selc1 d_selc0
+ d_self3 d_self2 d_self1 d_self0 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_cal_done
+ d_t4 d_t3 d_t2 d_t1 d_t0]
+ [SAMPLE XFER ENC ENF CAL RSTC RSTF SELC3 SELC2 SELC1 SELC0 SELF3 SELF2 SELF1 SELF0
+ T4 T3 T2 T1 T0 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID CAL_DONE
+ TRIM_OUT4 TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0] ctrl_out

* band of 2 % of vdd, 1 ps past 50 % on a 100 ps edge
.model ctrl_in adc_bridge in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1p fall_delay=1p

* cosim delay = tctl: CLKA and the outputs leave the same tree leaf through equal bridges
* ngspice lowercases sim_args, so a project root with capital letters is not found.
* The Icarus image runs once, so a deck with this block gets one transient a run.
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay={tctl} queue_size=256

.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p input_load=1f

.ends sar_ctrl
