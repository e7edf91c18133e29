v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=outn dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=vbp dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vcmn dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=en dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=enb dir=inout}
T {inp} -75 -36 0 0 0.15 0.15 {}
T {inn} -75 -16 0 0 0.15 0.15 {}
T {vbp} -75 4 0 0 0.15 0.15 {}
T {vcmn} -75 24 0 0 0.15 0.15 {}
T {outp} 75 -36 0 1 0.15 0.15 {}
T {outn} 75 -16 0 1 0.15 0.15 {}
T {vdd} 3 -57 0 0 0.15 0.15 {}
T {vss} 3 42 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} -80 -82 0 0 0.2 0.2 {}
T {en} 75 4 0 1 0.15 0.15 {}
T {enb} 75 24 0 1 0.15 0.15 {}
