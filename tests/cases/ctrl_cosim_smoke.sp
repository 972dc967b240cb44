sar_ctrl through d_cosim: reset, calibration frames, first conversions

* run on a copy of the subcircuit with $ROOT replaced by the project root

.param vdd=1.8 fclk=240e6 tper={1/fclk} tctl=1.5n ttree=1.3n
.include ../../spice/sar_ctrl.spice

* CLK edge k at k*tper (50 % at +50 ps), CLKA's ttree + 52 ps later; RST_N released
* between edges 2 and 3 of both; delays count from CLKA, the clock of the analog core
vddd vddd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
vforce force 0 0
vtin tin 0 0

* latches: coarse H L H -, fine L H - H; DEC held at 0, so the trim search ends at
* 11111 and DOUT = 128 + 32 + 8 + 8 + 2 + 2 + 0 - 8 = 172
vhi hi 0 {vdd}
vlo lo 0 0

xctrl clk rst_n force tin tin tin tin tin
+ hi lo hi lo lo hi lo lo
+ lo hi lo hi hi lo lo lo lo
+ clka sample xfer enc enf cal rstc rstf selc3 selc2 selc1 selc0 self3 self2 self1 self0
+ t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 dvalid cal_done
+ to4 to3 to2 to1 to0 vddd sar_ctrl tctl={tctl} ttree={ttree}

* frame 0 starts at edge 5 (two synchroniser edges after the release)
.meas tran t_sample0   when v(sample)=0.9 rise=1
.meas tran d_sample0   trig v(clka) val=0.9 rise=6  targ v(sample) val=0.9 rise=1
.meas tran d_sample0f  trig v(clka) val=0.9 rise=8  targ v(sample) val=0.9 fall=1
.meas tran d_rstc0f    trig v(clka) val=0.9 rise=7  targ v(rstc) val=0.9 fall=1
.meas tran d_rstf0f    trig v(clka) val=0.9 rise=7  targ v(rstf) val=0.9 fall=1
.meas tran d_rstc0r    trig v(clka) val=0.9 rise=14 targ v(rstc) val=0.9 rise=2
.meas tran d_xfer0r    trig v(clka) val=0.9 rise=6  targ v(xfer) val=0.9 rise=1
.meas tran d_xfer0f    trig v(clka) val=0.9 fall=12 targ v(xfer) val=0.9 fall=1
.meas tran d_cal_r     trig v(clka) val=0.9 rise=13 targ v(cal) val=0.9 rise=1
.meas tran d_rstf1r    trig v(clka) val=0.9 rise=18 targ v(rstf) val=0.9 rise=2
.meas tran d_t4r       trig v(clka) val=0.9 rise=19 targ v(t4) val=0.9 rise=1
.meas tran d_enf1r     trig v(clka) val=0.9 rise=25 targ v(enf) val=0.9 rise=1
.meas tran d_enf1f     trig v(clka) val=0.9 rise=30 targ v(enf) val=0.9 fall=1
.meas tran d_t0r       trig v(clka) val=0.9 rise=67 targ v(t0) val=0.9 rise=1

* X starts tracking at edge 8 of the last search frame (edge 73), while XFER stays low;
* frame 6 (first conversion) starts at edge 77, where the second XFER edge and the
* resets' falls land, so the calibration frames held them
.meas tran d_sample5   trig v(clka) val=0.9 rise=74 targ v(sample) val=0.9 rise=2
.meas tran d_sample6f  trig v(clka) val=0.9 rise=80 targ v(sample) val=0.9 fall=2
.meas tran d_xfer6r    trig v(clka) val=0.9 rise=78 targ v(xfer) val=0.9 rise=2
.meas tran d_rstc6f    trig v(clka) val=0.9 rise=79 targ v(rstc) val=0.9 fall=2
.meas tran d_rstf6f    trig v(clka) val=0.9 rise=79 targ v(rstf) val=0.9 fall=2
.meas tran d_rstc6r    trig v(clka) val=0.9 rise=86 targ v(rstc) val=0.9 rise=3
.meas tran d_sample6r  trig v(clka) val=0.9 rise=86 targ v(sample) val=0.9 rise=3
.meas tran d_cal_f     trig v(clka) val=0.9 rise=78 targ v(cal) val=0.9 fall=1
.meas tran d_done_r    trig v(clka) val=0.9 rise=78 targ v(cal_done) val=0.9 rise=1
.meas tran d_enc6r     trig v(clka) val=0.9 rise=80 targ v(enc) val=0.9 rise=1
.meas tran d_enc6f     trig v(clka) val=0.9 rise=84 targ v(enc) val=0.9 fall=1
.meas tran d_selc3r    trig v(clka) val=0.9 rise=80 targ v(selc3) val=0.9 rise=1
.meas tran d_selc0r    trig v(clka) val=0.9 rise=83 targ v(selc0) val=0.9 rise=1
.meas tran d_selc0f    trig v(clka) val=0.9 rise=84 targ v(selc0) val=0.9 fall=1
.meas tran d_xfer6f    trig v(clka) val=0.9 fall=84 targ v(xfer) val=0.9 fall=2
.meas tran d_self3r    trig v(clka) val=0.9 rise=85 targ v(self3) val=0.9 rise=1
.meas tran d_self0f    trig v(clka) val=0.9 rise=89 targ v(self0) val=0.9 fall=1
.meas tran d_dvalid_r  trig v(clka) val=0.9 rise=91 targ v(dvalid) val=0.9 rise=1
.meas tran d_dvalid_f  trig v(clka) val=0.9 rise=92 targ v(dvalid) val=0.9 fall=1

* levels
.meas tran v_t4  find v(t4)  at=300n
.meas tran v_to0 find v(to0) at=300n
.meas tran v_d7  find v(d7)  at=400n
.meas tran v_d6  find v(d6)  at=400n
.meas tran v_d5  find v(d5)  at=400n
.meas tran v_d4  find v(d4)  at=400n
.meas tran v_d3  find v(d3)  at=400n
.meas tran v_d2  find v(d2)  at=400n
.meas tran v_d1  find v(d1)  at=400n
.meas tran v_d0  find v(d0)  at=400n

.control
set num_threads=1
save clk clka rst_n sample xfer enc enf cal rstc rstf selc3 selc0 self3 self0 t4 t0 to0 dvalid cal_done d7 d6 d5 d4 d3 d2 d1 d0
tran 20p 1u
let code = (v(d7) gt 0.9)*128 + (v(d6) gt 0.9)*64 + (v(d5) gt 0.9)*32 + (v(d4) gt 0.9)*16
+ + (v(d3) gt 0.9)*8 + (v(d2) gt 0.9)*4 + (v(d1) gt 0.9)*2 + (v(d0) gt 0.9)
meas tran dout_code find code at=400n
.endc

.end
