v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/draw/dac_cells.py (make schematics); change the sizes there} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -230 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 40 -200 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} 40 -170 0 0 {name=p3 lab=SAMPLE}
C {devices/iopin.sym} 40 -140 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} 40 -110 0 0 {name=p5 lab=VSSA}
T {control: ON and OFF never overlap} 200 -20 0 0 0.4 0.4 {}
T {OFF waits for ON to fall and ON for OFF. MCB holds the bottom plate three gates into ON, while MPT charges the gate;
a floating bottom plate would be pulled below ground by the charge that the boot capacitor gives the gate.} 200 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=MI1P
L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 190 0 1 {name=l1 sig_type=std_logic lab=CTLB}
C {devices/lab_pin.sym} 280 160 0 0 {name=l2 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 160 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {input inverter} 390 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=MI1N
L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 130 0 1 {name=l5 sig_type=std_logic lab=CTLB}
C {devices/lab_pin.sym} 700 160 0 0 {name=l6 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 740 190 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 740 160 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {input inverter} 810 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 160 0 0 {name=MI2P
L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 190 0 1 {name=l9 sig_type=std_logic lab=CTLI}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l10 sig_type=std_logic lab=CTLB}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 160 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {logic, minimum} 1230 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=MI2N
L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l13 sig_type=std_logic lab=CTLI}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l14 sig_type=std_logic lab=CTLB}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {logic, minimum} 1650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 380 0 0 {name=MNONP0
L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 410 0 1 {name=l17 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 280 380 0 0 {name=l18 sig_type=std_logic lab=CTLB}
C {devices/lab_pin.sym} 320 350 0 1 {name=l19 sig_type=std_logic lab=NON_S1}
C {devices/lab_pin.sym} 320 380 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {ON after OFF fell} 390 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 380 0 0 {name=MNONP1
L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 410 0 1 {name=l21 sig_type=std_logic lab=NON_S1}
C {devices/lab_pin.sym} 700 380 0 0 {name=l22 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 740 350 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 740 380 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {ON after OFF fell} 810 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 380 0 0 {name=MNONN0
L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 350 0 1 {name=l25 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l26 sig_type=std_logic lab=CTLB}
C {devices/lab_pin.sym} 1160 410 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1160 380 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {ON after OFF fell} 1230 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 380 0 0 {name=MNONN1
L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l29 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l30 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 380 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {ON after OFF fell} 1650 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MNOFFP0
L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 630 0 1 {name=l33 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 280 600 0 0 {name=l34 sig_type=std_logic lab=CTLI}
C {devices/lab_pin.sym} 320 570 0 1 {name=l35 sig_type=std_logic lab=NOFF_S1}
C {devices/lab_pin.sym} 320 600 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {OFF after ON fell} 390 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MNOFFP1
L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 630 0 1 {name=l37 sig_type=std_logic lab=NOFF_S1}
C {devices/lab_pin.sym} 700 600 0 0 {name=l38 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 740 570 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 740 600 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {OFF after ON fell} 810 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=MNOFFN0
L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l41 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l42 sig_type=std_logic lab=CTLI}
C {devices/lab_pin.sym} 1160 630 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {drives the 4 um pull-down} 1230 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MNOFFN1
L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l45 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l46 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {drives the 4 um pull-down} 1650 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 820 0 0 {name=MI3P
L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 850 0 1 {name=l49 sig_type=std_logic lab=OND1}
C {devices/lab_pin.sym} 280 820 0 0 {name=l50 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 320 790 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 820 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {logic, minimum} 390 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 820 0 0 {name=MI3N
L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 790 0 1 {name=l53 sig_type=std_logic lab=OND1}
C {devices/lab_pin.sym} 700 820 0 0 {name=l54 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 740 850 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 740 820 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {logic, minimum} 810 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 820 0 0 {name=MI4P
L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 850 0 1 {name=l57 sig_type=std_logic lab=OND2}
C {devices/lab_pin.sym} 1120 820 0 0 {name=l58 sig_type=std_logic lab=OND1}
C {devices/lab_pin.sym} 1160 790 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 820 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {logic, minimum} 1230 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 820 0 0 {name=MI4N
L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 790 0 1 {name=l61 sig_type=std_logic lab=OND2}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l62 sig_type=std_logic lab=OND1}
C {devices/lab_pin.sym} 1580 850 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 820 0 1 {name=l64 sig_type=std_logic lab=VSSA}
T {logic, minimum} 1650 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MI5P
L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l65 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l66 sig_type=std_logic lab=OND2}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {MCB lets go three gates after ON rises} 390 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=MI5N
L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l69 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l70 sig_type=std_logic lab=OND2}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {MCB lets go three gates after ON rises} 810 1080 0 0 0.2 0.2 {}
T {switch} 200 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=MSW
L=0.15 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l73 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l74 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l75 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l76 sig_type=std_logic lab=VSSA}
T {30/0.15 in 6 fingers: Ron 55 ohm at ss_hot (60 max)} 390 1360 0 0 0.2 0.2 {}
T {boot capacitor} 200 1460 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=CB model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l77 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l78 sig_type=std_logic lab=BOT}
T {460 fF: 10x the 45 fF gate} 390 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=MCT
L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l79 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l80 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l82 sig_type=std_logic lab=TOP}
T {recharges CB while off, well on TOP} 810 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1600 0 0 {name=MCB
L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1570 0 1 {name=l83 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l84 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1160 1630 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1160 1600 0 1 {name=l86 sig_type=std_logic lab=VSSA}
T {bottom plate to VSSA while off} 1230 1640 0 0 0.2 0.2 {}
T {gate drive} 200 1740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1880 0 0 {name=MPT
L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1910 0 1 {name=l87 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 280 1880 0 0 {name=l88 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l89 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 320 1880 0 1 {name=l90 sig_type=std_logic lab=TOP}
T {charges the 50 fF gate} 390 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1880 0 0 {name=MBI
L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1850 0 1 {name=l91 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 700 1880 0 0 {name=l92 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 740 1910 0 1 {name=l93 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 740 1880 0 1 {name=l94 sig_type=std_logic lab=VSSA}
T {bottom plate to the input} 810 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1880 0 0 {name=MBS
L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1850 0 1 {name=l95 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 1120 1880 0 0 {name=l96 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1160 1910 0 1 {name=l97 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1160 1880 0 1 {name=l98 sig_type=std_logic lab=VSSA}
T {keeps BOT from going below ground while GATE rises} 1230 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1880 0 0 {name=MK1
L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1850 0 1 {name=l99 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1540 1880 0 0 {name=l100 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1580 1910 0 1 {name=l101 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 1580 1880 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {starts MPT} 1650 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=MK2
L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2070 0 1 {name=l103 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l104 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l105 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 320 2100 0 1 {name=l106 sig_type=std_logic lab=VSSA}
T {holds Vsg(MPT) at VDDA} 390 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2100 0 0 {name=MPU
L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2130 0 1 {name=l107 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l108 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 740 2070 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 740 2100 0 1 {name=l110 sig_type=std_logic lab=VDDA}
T {MPT off while off, holds PG against TOP} 810 2140 0 0 0.2 0.2 {}
T {gate pull-down} 200 2240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2380 0 0 {name=MG1
L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2350 0 1 {name=l111 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 280 2380 0 0 {name=l112 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 2410 0 1 {name=l113 sig_type=std_logic lab=GMID}
C {devices/lab_pin.sym} 320 2380 0 1 {name=l114 sig_type=std_logic lab=VSSA}
T {cascode: MG2 never sees more than VDDA} 390 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2380 0 0 {name=MG2
L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2350 0 1 {name=l115 sig_type=std_logic lab=GMID}
C {devices/lab_pin.sym} 700 2380 0 0 {name=l116 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 740 2410 0 1 {name=l117 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 740 2380 0 1 {name=l118 sig_type=std_logic lab=VSSA}
T {sampling edge} 810 2420 0 0 0.2 0.2 {}
