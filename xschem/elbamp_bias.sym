v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 20 -60 20 {}
L 4 60 40 80 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ibias dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=icore dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=ibufp dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=ibufn dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=enb dir=inout}
T {@symname} -45 30 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {ibias} -55 -26 0 0 0.15 0.15 {}
T {icore} 55 -26 0 1 0.15 0.15 {}
T {ibufp} 55 -6 0 1 0.15 0.15 {}
T {ibufn} 55 14 0 1 0.15 0.15 {}
T {en} -55 14 0 0 0.15 0.15 {}
T {enb} 55 34 0 1 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
