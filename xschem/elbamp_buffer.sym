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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=en dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=enb dir=inout}
T {inp} -75 -26 0 0 0.15 0.15 {}
T {inn} -75 -6 0 0 0.15 0.15 {}
T {iref} -75 34 0 0 0.15 0.15 {}
T {out} 75 -6 0 1 0.15 0.15 {}
T {en} 75 14 0 1 0.15 0.15 {}
T {enb} 75 34 0 1 0.15 0.15 {}
T {vdd} 3 -57 0 0 0.15 0.15 {}
T {vss} 3 42 0 0 0.15 0.15 {}
T {@symname} -60 14 0 0 0.2 0.2 {}
T {@name} -80 -82 0 0 0.2 0.2 {}
