v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sump dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sumn dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=oap dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=oan dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=outn dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=en dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=enb dir=inout}
T {sump} -75 -46 0 0 0.15 0.15 {}
T {sumn} -75 -26 0 0 0.15 0.15 {}
T {outp} -75 -6 0 0 0.15 0.15 {}
T {outn} -75 14 0 0 0.15 0.15 {}
T {iref} -75 34 0 0 0.15 0.15 {}
T {oap} 75 -46 0 1 0.15 0.15 {}
T {oan} 75 -26 0 1 0.15 0.15 {}
T {vdd} 3 -67 0 0 0.15 0.15 {}
T {vss} 3 52 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} -80 -92 0 0 0.2 0.2 {}
T {en} 75 14 0 1 0.15 0.15 {}
T {enb} 75 34 0 1 0.15 0.15 {}
