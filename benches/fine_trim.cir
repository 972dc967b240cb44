* Test fixture around fcmp for benches/fine_trim.tcl (not a deck of its own)

* supplies and references
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0
Vvtrim vtrim_pin 0 {vtrim}
Rvtrim vtrim_pin vtrim 10

* input: common mode and difference set from .control; Y is about 1 pF a side, held by its array
Vdiff vdiff 0 dc 0
Vcm vcm_set 0 dc {vcm}
Binp inp_src 0 v = v(vcm_set) + v(vdiff)/2
Binn inn_src 0 v = v(vcm_set) - v(vdiff)/2
Rinp inp_src inp 10k
Rinn inn_src inn 10k
Cinp inp 0 1p
Cinn inn 0 1p

* controller outputs (100 ps edges); .control rewrites the waveforms
Vclk clk 0 pulse({vdd} 0 0.2n 100p 100p {0.5/fclk-100p} {1/fclk})
Ven en 0 pwl(0 {vdd} 1 {vdd} 2 {vdd} 3 {vdd} 4 {vdd})
Vcal cal 0 pwl(0 0 1 0 2 0)
Vt4 t4 0 pwl(0 {vdd} 1 {vdd} 2 {vdd})
Vt3 t3 0 pwl(0 0 1 0 2 0)
Vt2 t2 0 pwl(0 0 1 0 2 0)
Vt1 t1 0 pwl(0 0 1 0 2 0)
Vt0 t0 0 pwl(0 0 1 0 2 0)

Xdut inp inn clk en cal t4 t3 t2 t1 t0 outp outn dec vtrim vdda vssa fcmp

* loads: four bit-latch set inputs of cdac_f on each output, the controller's input on DEC
Coutp outp 0 100f
Coutn outn 0 100f
Cdec dec 0 10f
