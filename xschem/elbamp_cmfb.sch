v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {elbamp_cmfb.sch  common-mode feedback of the OTA} -200 -400 0 0 0.4 0.4 {}
T {The sense divider takes the channel outputs, so the buffers sit inside the loop.
MPsense steers the CMFB part of the OTA first-stage load through vcmn.} -200 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -200 0 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -200 40 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -200 80 0 0 {name=p6 lab=vcmn}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=en}
T {sense and reference dividers} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSp w=1e-6 l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vcm}
T {60 kOhm, 17 uA at full swing,
small beside R2} -40 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RSn w=1e-6 l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=vcm}
T {as RSp} 160 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CSp model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=vcm}
T {0.2 pF lead, cancels the
pole of R and the gate} 360 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CSn model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=vcm}
T {as CSp} 560 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RRtop w=1e-6 l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=vref}
T {vdd/2 from two units
matched to RSp} 760 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RRbot w=1e-6 l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l12 sig_type=std_logic lab=vrefb}
T {error amplifier} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPtails l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=sources}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {one unit, 10 uA} -40 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 300 0 0 {name=MPtailr l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 330 0 1 {name=l17 sig_type=std_logic lab=sourcer}
C {devices/lab_pin.sym} 300 300 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 340 270 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {one unit, 10 uA} 280 350 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 640 300 0 0 {name=RDeg w=1e-6 l=155e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 270 0 0 {name=l21 sig_type=std_logic lab=sources}
C {devices/lab_pin.sym} 640 330 0 0 {name=l22 sig_type=std_logic lab=sourcer}
T {40 kOhm degeneration, puts the CM
crossover near half the differential
one and widens the linear range} 600 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 300 0 0 {name=MPsense l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 1 {name=l23 sig_type=std_logic lab=vcmn}
C {devices/lab_pin.sym} 900 300 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 940 270 0 1 {name=l25 sig_type=std_logic lab=sources}
C {devices/lab_pin.sym} 940 300 0 1 {name=l26 sig_type=std_logic lab=sources}
T {well tied to source,
headroom at 3.0 V with vcm at 1.5 V} 880 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 300 0 0 {name=MPref l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l27 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l28 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l29 sig_type=std_logic lab=sourcer}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l30 sig_type=std_logic lab=sourcer}
T {as MPsense} 1200 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 300 0 0 {name=MNsense l=4u w=26.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l31 sig_type=std_logic lab=vcmn}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l32 sig_type=std_logic lab=vcmn}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l34 sig_type=std_logic lab=vss}
T {diode, mirrored 1:1.51 into each OTA load
(26.5 um against 40 um), so that at balance it
steers the tail less the fixed load, which
MPfix runs 2 % high at its larger VDS.
A high vcm lowers the load} 1520 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 300 0 0 {name=MNref l=4u w=26.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 1 {name=l35 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1860 300 0 0 {name=l36 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 300 0 1 {name=l38 sig_type=std_logic lab=vss}
T {as MNsense, matches the drain of MPsense} 1840 350 0 0 0.18 0.18 {}
T {power-down switch} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNdiv l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=lMNdivd sig_type=std_logic lab=vrefb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMNdivg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lMNdivs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=lMNdivb sig_type=std_logic lab=vss}
T {cuts the reference divider with en low.
About 100 Ohm against 2 x 232 squares,
so vref moves about 1 mV} -40 1050 0 0 0.18 0.18 {}
