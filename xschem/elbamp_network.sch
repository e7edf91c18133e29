v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {elbamp_network.sch  input and feedback resistors, feedback capacitors} -200 -220 0 0 0.4 0.4 {}
T {Gain is set by unit count, so R2/R1 = 10 holds at every corner.
Every resistor is the same 3.0 kOhm rppd unit, long and 2 um wide
to keep the voltage coefficient and the end resistance small.} -200 -170 0 0 0.25 0.25 {}
T {R1, one unit a side} -20 -90 0 0 0.25 0.25 {}
T {R2, ten units in series a side} 180 -90 0 0 0.25 0.25 {}
T {C2 = 0.3 pF across R2,
closed-loop pole near 17.7 MHz} 300 -90 0 0 0.25 0.25 {}
T {summing-node wire load, estimate until drawn} 0 660 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 300 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -200 340 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -200 380 0 0 {name=p3 lab=sump}
C {devices/iopin.sym} -200 420 0 0 {name=p4 lab=sumn}
C {devices/iopin.sym} -200 460 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -200 500 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -200 540 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1p w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sump}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1n w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=sumn}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2p0 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=R2p1 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 120 0 0 {name=R2p2 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 180 0 0 {name=R2p3 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=R2p4 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R2p5 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 360 0 0 {name=R2p6 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 420 0 0 {name=R2p7 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=R2p8 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 540 0 0 {name=R2p9 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=lpt sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 200 570 0 0 {name=lpb sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2p model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=lpc0 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 300 30 0 0 {name=lpc1 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=Cwp model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 0 {name=lpw0 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 0 750 0 0 {name=lpw1 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2n0 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=R2n1 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 120 0 0 {name=R2n2 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 180 0 0 {name=R2n3 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=R2n4 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R2n5 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 360 0 0 {name=R2n6 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 420 0 0 {name=R2n7 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=R2n8 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 540 0 0 {name=R2n9 w=2e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=lnt sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 600 570 0 0 {name=lnb sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C2n model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=lnc0 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 700 30 0 0 {name=lnc1 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cpara.sym} 400 720 0 0 {name=Cwn model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 400 690 0 0 {name=lnw0 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 400 750 0 0 {name=lnw1 sig_type=std_logic lab=vss}
