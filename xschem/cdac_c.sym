v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 440 {}
L 4 80 440 -80 440 {}
L 4 -80 440 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=XP dir=inout}
T {XP} -75 -4 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=XN dir=inout}
T {XN} -75 16 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=DP dir=in}
T {DP} -75 36 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=DN dir=in}
T {DN} -75 56 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=CLK dir=in}
T {CLK} -75 76 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SEL3 dir=in}
T {SEL3} -75 96 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SEL2 dir=in}
T {SEL2} -75 116 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=SEL1 dir=in}
T {SEL1} -75 136 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=SEL0 dir=in}
T {SEL0} -75 156 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=RST dir=in}
T {RST} -75 176 0 0 0.2 0.2 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=BH3 dir=out}
T {BH3} 75 196 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=BH2 dir=out}
T {BH2} 75 216 0 1 0.2 0.2 {}
L 4 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=BH1 dir=out}
T {BH1} 75 236 0 1 0.2 0.2 {}
L 4 80 260 100 260 {}
B 5 97.5 257.5 102.5 262.5 {name=BH0 dir=out}
T {BH0} 75 256 0 1 0.2 0.2 {}
L 4 80 280 100 280 {}
B 5 97.5 277.5 102.5 282.5 {name=BL3 dir=out}
T {BL3} 75 276 0 1 0.2 0.2 {}
L 4 80 300 100 300 {}
B 5 97.5 297.5 102.5 302.5 {name=BL2 dir=out}
T {BL2} 75 296 0 1 0.2 0.2 {}
L 4 80 320 100 320 {}
B 5 97.5 317.5 102.5 322.5 {name=BL1 dir=out}
T {BL1} 75 316 0 1 0.2 0.2 {}
L 4 80 340 100 340 {}
B 5 97.5 337.5 102.5 342.5 {name=BL0 dir=out}
T {BL0} 75 336 0 1 0.2 0.2 {}
L 4 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=VREF dir=inout}
T {VREF} -75 356 0 0 0.2 0.2 {}
L 4 -100 380 -80 380 {}
B 5 -102.5 377.5 -97.5 382.5 {name=VDDA dir=inout}
T {VDDA} -75 376 0 0 0.2 0.2 {}
L 4 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=VSSA dir=inout}
T {VSSA} -75 396 0 0 0.2 0.2 {}
T {@symname} -40 445 0 0 0.3 0.3 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
