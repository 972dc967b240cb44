v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/draw/cmp_cells.py (make schematics); change the sizes there} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=AUXP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=AUXN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=CLK}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=CAL}
C {opin.sym} -400 -190 0 0 {name=p8 lab=OUTP}
C {opin.sym} -400 -160 0 0 {name=p9 lab=OUTN}
C {opin.sym} -400 -130 0 0 {name=p10 lab=DEC}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VDDA}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=VSSA}
T {Clock gate: CK = CLKbar AND EN} 0 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {CLK input} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {CLK input} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {EN input} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {EN input} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=ENBUF}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {min} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=ENBUF}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {min} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=CKB_STACK}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {fast CK edge} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 sig_type=std_logic lab=CKB_STACK}
C {lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=ENBUF}
C {lab_pin.sym} 320 230 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 200 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {fast CK edge} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 620 170 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {fast CK edge} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=ENBUF}
C {lab_pin.sym} 920 170 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {fast CK edge} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1220 230 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 200 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {drives tail + 4 precharge} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MP6 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l45 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1520 170 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {drives tail + 4 precharge} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=CALB}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {CAL input} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l53 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 320 370 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 400 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {CAL input} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 sig_type=std_logic lab=CALON}
C {lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 620 430 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 400 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {min} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MP8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l61 sig_type=std_logic lab=CALON}
C {lab_pin.sym} 880 400 0 0 {name=l62 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 920 370 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 400 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {min} 940 440 0 0 0.2 0.2 {}
T {StrongARM} 0 630 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MTAIL L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l65 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 720 0 0 {name=l66 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 750 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 720 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {tail, 1x pair W} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 720 0 0 {name=MINP L=0.4 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l69 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 280 720 0 0 {name=l70 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 750 0 1 {name=l71 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 720 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {pair: offset, noise; LVT for Vov at 1.62 V} 340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 720 0 0 {name=MINN L=0.4 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l73 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 580 720 0 0 {name=l74 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 750 0 1 {name=l75 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 720 0 1 {name=l76 sig_type=std_logic lab=VSSA}
T {pair: offset, noise; LVT for Vov at 1.62 V} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MTAILA L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l77 sig_type=std_logic lab=TAILA}
C {lab_pin.sym} 880 720 0 0 {name=l78 sig_type=std_logic lab=CK}
C {lab_pin.sym} 920 750 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 720 0 1 {name=l80 sig_type=std_logic lab=VSSA}
T {own aux tail: linear trim} 940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 720 0 0 {name=MAUXP L=0.4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l81 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 1180 720 0 0 {name=l82 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 1220 750 0 1 {name=l83 sig_type=std_logic lab=TAILA}
C {lab_pin.sym} 1220 720 0 1 {name=l84 sig_type=std_logic lab=VSSA}
T {aux = pair W/4} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 720 0 0 {name=MAUXN L=0.4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l85 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 1480 720 0 0 {name=l86 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 1520 750 0 1 {name=l87 sig_type=std_logic lab=TAILA}
C {lab_pin.sym} 1520 720 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {aux = pair W/4} 1540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MLATN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l89 sig_type=std_logic lab=LATN}
C {lab_pin.sym} -20 920 0 0 {name=l90 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 20 950 0 1 {name=l91 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 20 920 0 1 {name=l92 sig_type=std_logic lab=VSSA}
T {latch N, small C} 40 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MLATP L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 890 0 1 {name=l93 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 280 920 0 0 {name=l94 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 320 950 0 1 {name=l95 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 320 920 0 1 {name=l96 sig_type=std_logic lab=VSSA}
T {latch N, small C} 340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 920 0 0 {name=MPLATN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 950 0 1 {name=l97 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 580 920 0 0 {name=l98 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 620 890 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 920 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {latch P} 640 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 920 0 0 {name=MPLATP L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 950 0 1 {name=l101 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 880 920 0 0 {name=l102 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 920 890 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 920 0 1 {name=l104 sig_type=std_logic lab=VDDA}
T {latch P} 940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 920 0 0 {name=MPREINTP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 1 {name=l105 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 1180 920 0 0 {name=l106 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1220 890 0 1 {name=l107 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 920 0 1 {name=l108 sig_type=std_logic lab=VDDA}
T {precharge} 1240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 920 0 0 {name=MPREINTN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 950 0 1 {name=l109 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 1480 920 0 0 {name=l110 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1520 890 0 1 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 920 0 1 {name=l112 sig_type=std_logic lab=VDDA}
T {precharge} 1540 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MPRELATN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l113 sig_type=std_logic lab=LATN}
C {lab_pin.sym} -20 1120 0 0 {name=l114 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 1090 0 1 {name=l115 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1120 0 1 {name=l116 sig_type=std_logic lab=VDDA}
T {precharge} 40 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1120 0 0 {name=MPRELATP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1150 0 1 {name=l117 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 280 1120 0 0 {name=l118 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 1090 0 1 {name=l119 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 1120 0 1 {name=l120 sig_type=std_logic lab=VDDA}
T {precharge} 340 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1120 0 0 {name=MTN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1090 0 1 {name=l121 sig_type=std_logic lab=INP}
C {lab_pin.sym} 580 1120 0 0 {name=l122 sig_type=std_logic lab=CALON}
C {lab_pin.sym} 620 1150 0 1 {name=l123 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 1120 0 1 {name=l124 sig_type=std_logic lab=VSSA}
T {CAL short, LVT, <= 4 kohm} 640 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1120 0 0 {name=MTP1 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1150 0 1 {name=l125 sig_type=std_logic lab=INP}
C {lab_pin.sym} 880 1120 0 0 {name=l126 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 920 1090 0 1 {name=l127 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 1120 0 1 {name=l128 sig_type=std_logic lab=VDDA}
T {CAL short, LVT, <= 4 kohm} 940 1160 0 0 0.2 0.2 {}
T {Outputs: both low in reset, skewed for the rising edge} 0 1350 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l129 sig_type=std_logic lab=ON1}
C {lab_pin.sym} -20 1440 0 0 {name=l130 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 20 1470 0 1 {name=l131 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 1440 0 1 {name=l132 sig_type=std_logic lab=VSSA}
T {light load on LATN} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1440 0 0 {name=MP9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l133 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 280 1440 0 0 {name=l134 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 320 1410 0 1 {name=l135 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 1440 0 1 {name=l136 sig_type=std_logic lab=VDDA}
T {trips early} 340 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1410 0 1 {name=l137 sig_type=std_logic lab=OP1}
C {lab_pin.sym} 580 1440 0 0 {name=l138 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 620 1470 0 1 {name=l139 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1440 0 1 {name=l140 sig_type=std_logic lab=VSSA}
T {light load on LATP} 640 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1440 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l141 sig_type=std_logic lab=OP1}
C {lab_pin.sym} 880 1440 0 0 {name=l142 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 920 1410 0 1 {name=l143 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 1440 0 1 {name=l144 sig_type=std_logic lab=VDDA}
T {trips early} 940 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MN11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l145 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 1180 1440 0 0 {name=l146 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 1220 1470 0 1 {name=l147 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 1440 0 1 {name=l148 sig_type=std_logic lab=VSSA}
T {fast fall} 1240 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1440 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l149 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 1480 1440 0 0 {name=l150 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 1520 1410 0 1 {name=l151 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 1440 0 1 {name=l152 sig_type=std_logic lab=VDDA}
T {reset only} 1540 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=MN12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l153 sig_type=std_logic lab=OP2}
C {lab_pin.sym} -20 1640 0 0 {name=l154 sig_type=std_logic lab=OP1}
C {lab_pin.sym} 20 1670 0 1 {name=l155 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 1640 0 1 {name=l156 sig_type=std_logic lab=VSSA}
T {fast fall} 40 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1640 0 0 {name=MP12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l157 sig_type=std_logic lab=OP2}
C {lab_pin.sym} 280 1640 0 0 {name=l158 sig_type=std_logic lab=OP1}
C {lab_pin.sym} 320 1610 0 1 {name=l159 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 1640 0 1 {name=l160 sig_type=std_logic lab=VDDA}
T {reset only} 340 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1640 0 0 {name=MN13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1610 0 1 {name=l161 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 1640 0 0 {name=l162 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 620 1670 0 1 {name=l163 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1640 0 1 {name=l164 sig_type=std_logic lab=VSSA}
T {reset only} 640 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1640 0 0 {name=MP13 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l165 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 1640 0 0 {name=l166 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 920 1610 0 1 {name=l167 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 1640 0 1 {name=l168 sig_type=std_logic lab=VDDA}
T {100 fF latch load} 940 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1640 0 0 {name=MN14 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1610 0 1 {name=l169 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 1640 0 0 {name=l170 sig_type=std_logic lab=OP2}
C {lab_pin.sym} 1220 1670 0 1 {name=l171 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 1640 0 1 {name=l172 sig_type=std_logic lab=VSSA}
T {reset only} 1240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1640 0 0 {name=MP14 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 1 {name=l173 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 1640 0 0 {name=l174 sig_type=std_logic lab=OP2}
C {lab_pin.sym} 1520 1610 0 1 {name=l175 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 1640 0 1 {name=l176 sig_type=std_logic lab=VDDA}
T {100 fF latch load} 1540 1680 0 0 0.2 0.2 {}
T {Decision latch (NAND SR), fed from the buffers so the StrongARM load is state-free} 0 2070 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l177 sig_type=std_logic lab=SETN}
C {lab_pin.sym} -20 2160 0 0 {name=l178 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 20 2190 0 1 {name=l179 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 2160 0 1 {name=l180 sig_type=std_logic lab=VSSA}
T {min} 40 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2160 0 0 {name=MP15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2190 0 1 {name=l181 sig_type=std_logic lab=SETN}
C {lab_pin.sym} 280 2160 0 0 {name=l182 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 320 2130 0 1 {name=l183 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 2160 0 1 {name=l184 sig_type=std_logic lab=VDDA}
T {min} 340 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2160 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2130 0 1 {name=l185 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 580 2160 0 0 {name=l186 sig_type=std_logic lab=OP1}
C {lab_pin.sym} 620 2190 0 1 {name=l187 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 2160 0 1 {name=l188 sig_type=std_logic lab=VSSA}
T {min} 640 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2160 0 0 {name=MP16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2190 0 1 {name=l189 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 880 2160 0 0 {name=l190 sig_type=std_logic lab=OP1}
C {lab_pin.sym} 920 2130 0 1 {name=l191 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 2160 0 1 {name=l192 sig_type=std_logic lab=VDDA}
T {min} 940 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=MN17 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l193 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 2160 0 0 {name=l194 sig_type=std_logic lab=SETN}
C {lab_pin.sym} 1220 2190 0 1 {name=l195 sig_type=std_logic lab=Q_STACK}
C {lab_pin.sym} 1220 2160 0 1 {name=l196 sig_type=std_logic lab=VSSA}
T {min} 1240 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2160 0 0 {name=MN18 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2130 0 1 {name=l197 sig_type=std_logic lab=Q_STACK}
C {lab_pin.sym} 1480 2160 0 0 {name=l198 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1520 2190 0 1 {name=l199 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1520 2160 0 1 {name=l200 sig_type=std_logic lab=VSSA}
T {min} 1540 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2360 0 0 {name=MP17 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l201 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 2360 0 0 {name=l202 sig_type=std_logic lab=SETN}
C {lab_pin.sym} 20 2330 0 1 {name=l203 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2360 0 1 {name=l204 sig_type=std_logic lab=VDDA}
T {min} 40 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2360 0 0 {name=MP18 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2390 0 1 {name=l205 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 2360 0 0 {name=l206 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 2330 0 1 {name=l207 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 2360 0 1 {name=l208 sig_type=std_logic lab=VDDA}
T {min} 340 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2360 0 0 {name=MN19 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2330 0 1 {name=l209 sig_type=std_logic lab=QB}
C {lab_pin.sym} 580 2360 0 0 {name=l210 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 620 2390 0 1 {name=l211 sig_type=std_logic lab=QB_STACK}
C {lab_pin.sym} 620 2360 0 1 {name=l212 sig_type=std_logic lab=VSSA}
T {min} 640 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2360 0 0 {name=MN20 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2330 0 1 {name=l213 sig_type=std_logic lab=QB_STACK}
C {lab_pin.sym} 880 2360 0 0 {name=l214 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 2390 0 1 {name=l215 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 2360 0 1 {name=l216 sig_type=std_logic lab=VSSA}
T {min} 940 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2360 0 0 {name=MP19 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2390 0 1 {name=l217 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 2360 0 0 {name=l218 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1220 2330 0 1 {name=l219 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 2360 0 1 {name=l220 sig_type=std_logic lab=VDDA}
T {min} 1240 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2360 0 0 {name=MP20 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2390 0 1 {name=l221 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1480 2360 0 0 {name=l222 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1520 2330 0 1 {name=l223 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 2360 0 1 {name=l224 sig_type=std_logic lab=VDDA}
T {min} 1540 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MN21 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l225 sig_type=std_logic lab=DEC}
C {lab_pin.sym} -20 2560 0 0 {name=l226 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 2590 0 1 {name=l227 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 2560 0 1 {name=l228 sig_type=std_logic lab=VSSA}
T {DEC driver} 40 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2560 0 0 {name=MP21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2590 0 1 {name=l229 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 280 2560 0 0 {name=l230 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 2530 0 1 {name=l231 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 2560 0 1 {name=l232 sig_type=std_logic lab=VDDA}
T {DEC driver} 340 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2560 0 0 {name=MN22 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2530 0 1 {name=l233 sig_type=std_logic lab=QDUMMY}
C {lab_pin.sym} 580 2560 0 0 {name=l234 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 2590 0 1 {name=l235 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 2560 0 1 {name=l236 sig_type=std_logic lab=VSSA}
T {balances QB load} 640 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2560 0 0 {name=MP22 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2590 0 1 {name=l237 sig_type=std_logic lab=QDUMMY}
C {lab_pin.sym} 880 2560 0 0 {name=l238 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 2530 0 1 {name=l239 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 2560 0 1 {name=l240 sig_type=std_logic lab=VDDA}
T {balances QB load} 940 2600 0 0 0.2 0.2 {}
