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
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=inout}
T {VIN} -75 -4 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VOUT dir=inout}
T {VOUT} -75 16 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SAMPLE dir=in}
T {SAMPLE} -75 36 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDDA dir=inout}
T {VDDA} -75 56 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSSA dir=inout}
T {VSSA} -75 76 0 0 0.2 0.2 {}
T {@symname} -40 125 0 0 0.3 0.3 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
