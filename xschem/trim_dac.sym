v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 -130 100 130 100 {}
L 4 -130 -100 -130 100 {}
L 4 130 -100 130 100 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} 135 -120 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VTRIM dir=inout}
L 4 -150 -80 -130 -80 {}
T {VTRIM} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=T4 dir=in}
L 4 -150 -60 -130 -60 {}
T {T4} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=T3 dir=in}
L 4 -150 -40 -130 -40 {}
T {T3} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=T2 dir=in}
L 4 -150 -20 -130 -20 {}
T {T2} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=T1 dir=in}
L 4 -150 0 -130 0 {}
T {T1} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=T0 dir=in}
L 4 -150 20 -130 20 {}
T {T0} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=CAL dir=in}
L 4 -150 40 -130 40 {}
T {CAL} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=AUXP dir=out}
L 4 130 -10 150 -10 {}
T {AUXP} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=AUXN dir=out}
L 4 130 10 150 10 {}
T {AUXN} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VDDA dir=inout}
L 4 -150 60 -130 60 {}
T {VDDA} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=VSSA dir=inout}
L 4 -150 80 -130 80 {}
T {VSSA} -125 76 0 0 0.2 0.2 {}
