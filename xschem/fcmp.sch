v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/draw/cmp_cells.py (make schematics); change the sizes there} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=CAL}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=T4}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=T3}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=T2}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=T1}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=T0}
C {opin.sym} -400 -100 0 0 {name=p11 lab=OUTP}
C {opin.sym} -400 -70 0 0 {name=p12 lab=OUTN}
C {opin.sym} -400 -40 0 0 {name=p13 lab=DEC}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=VTRIM}
C {iopin.sym} -400 20 0 0 {name=p15 lab=VDDA}
C {iopin.sym} -400 50 0 0 {name=p16 lab=VSSA}
T {Fine comparator and its trim DAC} 0 -90 0 0 0.35 0.35 {}
C {cmp_f.sym} 200 0 0 0 {name=xcmp}
C {lab_pin.sym} 50 -80 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 50 -60 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 50 -40 0 0 {name=l3 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 50 -20 0 0 {name=l4 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 50 0 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 50 20 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 50 40 0 0 {name=l7 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 350 -20 0 1 {name=l8 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 350 0 0 1 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 350 20 0 1 {name=l10 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 50 60 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 50 80 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {StrongARM, aux pair, CAL short} 400 -20 0 0 0.2 0.2 {}
C {trim_dac.sym} 200 600 0 0 {name=xtrim}
C {lab_pin.sym} 50 520 0 0 {name=l13 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 50 540 0 0 {name=l14 sig_type=std_logic lab=T4}
C {lab_pin.sym} 50 560 0 0 {name=l15 sig_type=std_logic lab=T3}
C {lab_pin.sym} 50 580 0 0 {name=l16 sig_type=std_logic lab=T2}
C {lab_pin.sym} 50 600 0 0 {name=l17 sig_type=std_logic lab=T1}
C {lab_pin.sym} 50 620 0 0 {name=l18 sig_type=std_logic lab=T0}
C {lab_pin.sym} 50 640 0 0 {name=l19 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 350 590 0 1 {name=l20 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 350 610 0 1 {name=l21 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 50 660 0 0 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 50 680 0 0 {name=l23 sig_type=std_logic lab=VSSA}
T {string, tree, chain, aux caps} 400 580 0 0 0.2 0.2 {}
