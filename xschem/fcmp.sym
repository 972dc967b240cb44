v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -140 130 -140 {}
L 4 -130 140 130 140 {}
L 4 -130 -140 -130 140 {}
L 4 130 -140 130 140 {}
T {@symname} -40 -170 0 0 0.3 0.3 {}
T {@name} 135 -160 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=INP dir=in}
L 4 -150 -120 -130 -120 {}
T {INP} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=INN dir=in}
L 4 -150 -100 -130 -100 {}
T {INN} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=CLK dir=in}
L 4 -150 -80 -130 -80 {}
T {CLK} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=EN dir=in}
L 4 -150 -60 -130 -60 {}
T {EN} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=CAL dir=in}
L 4 -150 -40 -130 -40 {}
T {CAL} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=T4 dir=in}
L 4 -150 -20 -130 -20 {}
T {T4} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=T3 dir=in}
L 4 -150 0 -130 0 {}
T {T3} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=T2 dir=in}
L 4 -150 20 -130 20 {}
T {T2} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=T1 dir=in}
L 4 -150 40 -130 40 {}
T {T1} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=T0 dir=in}
L 4 -150 60 -130 60 {}
T {T0} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=OUTP dir=out}
L 4 130 -20 150 -20 {}
T {OUTP} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=OUTN dir=out}
L 4 130 0 150 0 {}
T {OUTN} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=DEC dir=out}
L 4 130 20 150 20 {}
T {DEC} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=VTRIM dir=inout}
L 4 -150 80 -130 80 {}
T {VTRIM} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=VDDA dir=inout}
L 4 -150 100 -130 100 {}
T {VDDA} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=VSSA dir=inout}
L 4 -150 120 -130 120 {}
T {VSSA} -125 116 0 0 0.2 0.2 {}
