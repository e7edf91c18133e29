v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 80 0 100 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=outn dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vcmn dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=en dir=inout}
T {outp} -75 -26 0 0 0.15 0.15 {}
T {outn} -75 -6 0 0 0.15 0.15 {}
T {vbp} -75 14 0 0 0.15 0.15 {}
T {vcmn} 75 -26 0 1 0.15 0.15 {}
T {vdd} 3 -47 0 0 0.15 0.15 {}
T {vss} 3 32 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} -80 -72 0 0 0.2 0.2 {}
T {en} 75 -6 0 1 0.15 0.15 {}
