v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -70 130 -70 {}
L 4 -130 70 130 70 {}
L 4 -130 -70 -130 70 {}
L 4 130 -70 130 70 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} 135 -90 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=INP dir=in}
L 4 -150 -50 -130 -50 {}
T {INP} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=INN dir=in}
L 4 -150 -30 -130 -30 {}
T {INN} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=CLK dir=in}
L 4 -150 -10 -130 -10 {}
T {CLK} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=EN dir=in}
L 4 -150 10 -130 10 {}
T {EN} -125 6 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=OUTP dir=out}
L 4 130 -20 150 -20 {}
T {OUTP} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=OUTN dir=out}
L 4 130 0 150 0 {}
T {OUTN} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=DEC dir=out}
L 4 130 20 150 20 {}
T {DEC} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VDDA dir=inout}
L 4 -150 30 -130 30 {}
T {VDDA} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=VSSA dir=inout}
L 4 -150 50 -130 50 {}
T {VSSA} -125 46 0 0 0.2 0.2 {}
