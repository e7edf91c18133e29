v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=sump dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=sumn dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=outp dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=outn dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
T {inp} -55 -66 0 0 0.15 0.15 {}
T {inn} -55 -46 0 0 0.15 0.15 {}
T {sump} 55 -66 0 1 0.15 0.15 {}
T {sumn} 55 -46 0 1 0.15 0.15 {}
T {outp} 55 14 0 1 0.15 0.15 {}
T {outn} 55 34 0 1 0.15 0.15 {}
T {vss} 5 64 0 0 0.15 0.15 {}
