v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {elbamp_bias.sch  reference current mirror} -200 -260 0 0 0.4 0.4 {}
T {ibias is sunk into the diode. Each output sinks 10 uA from the
PMOS diode of the block that it feeds, so every block makes its own
references and no bias voltage is routed between blocks.} -200 -210 0 0 0.25 0.25 {}
T {diode, 8/2 um: L = 2 um for 1 % matching
and low output conductance at 10 uA} -40 90 0 0 0.2 0.2 {}
T {outputs, same size as the diode, 1:1} 200 90 0 0 0.2 0.2 {}
T {wire loads of the long bias lines, estimate until drawn} 200 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=ibias}
C {devices/iopin.sym} -200 -20 0 0 {name=p3 lab=icore}
C {devices/iopin.sym} -200 20 0 0 {name=p4 lab=ibufp}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=ibufn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMN0g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMN0d sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMN0s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMN0b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 0 0 0 {name=MN1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 0 0 0 {name=lMN1g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 140 -30 0 0 {name=lMN1d sig_type=std_logic lab=icore}
C {devices/lab_pin.sym} 140 30 0 0 {name=lMN1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=lMN1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MN2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 0 {name=lMN2g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 260 -30 0 0 {name=lMN2d sig_type=std_logic lab=ibufp}
C {devices/lab_pin.sym} 260 30 0 0 {name=lMN2s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=lMN2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MN3 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 0 0 0 {name=lMN3g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 380 -30 0 0 {name=lMN3d sig_type=std_logic lab=ibufn}
C {devices/lab_pin.sym} 380 30 0 0 {name=lMN3s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMN3b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 300 0 0 {name=Cw_icore model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 240 270 0 0 {name=lwicore0 sig_type=std_logic lab=icore}
C {devices/lab_pin.sym} 240 330 0 0 {name=lwicore1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 300 0 0 {name=Cw_ibufp model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 0 {name=lwibufp0 sig_type=std_logic lab=ibufp}
C {devices/lab_pin.sym} 340 330 0 0 {name=lwibufp1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 300 0 0 {name=Cw_ibufn model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 0 {name=lwibufn0 sig_type=std_logic lab=ibufn}
C {devices/lab_pin.sym} 440 330 0 0 {name=lwibufn1 sig_type=std_logic lab=vss}
