v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {elbamp_bias.sch  reference current mirror} -200 -260 0 0 0.4 0.4 {}
T {ibias is sunk into the diode. Each output sinks 10 uA from the
PMOS diode of the block that it feeds, so every block makes its own
references and no bias voltage is routed between blocks. With en low
the mirror gates are cut from the diode and held at vss, while ibias
keeps flowing into MN0, so a reference shared by I and Q is undisturbed.
The inverter makes enb for the other blocks' clamps.} -200 -230 0 0 0.25 0.25 {}
T {diode, 8/2 um: L = 2 um for 1 % matching
and low output conductance at 10 uA} -40 90 0 0 0.2 0.2 {}
T {outputs, same size as the diode, 1:1} 200 90 0 0 0.2 0.2 {}
T {wire loads of the long bias lines, estimate until drawn} 200 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -140 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=ibias}
C {devices/iopin.sym} -200 -20 0 0 {name=p3 lab=icore}
C {devices/iopin.sym} -200 20 0 0 {name=p4 lab=ibufp}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=ibufn}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMN0g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMN0d sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMN0s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMN0b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 0 0 0 {name=MN1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 0 0 0 {name=lMN1g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 140 -30 0 0 {name=lMN1d sig_type=std_logic lab=icore}
C {devices/lab_pin.sym} 140 30 0 0 {name=lMN1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=lMN1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MN2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 0 {name=lMN2g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 260 -30 0 0 {name=lMN2d sig_type=std_logic lab=ibufp}
C {devices/lab_pin.sym} 260 30 0 0 {name=lMN2s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=lMN2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MN3 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 0 0 0 {name=lMN3g sig_type=std_logic lab=vg}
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
T {power-down} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MNpass l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=lMNpassd sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 520 0 0 {name=lMNpassg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 550 0 1 {name=lMNpasss sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 520 0 1 {name=lMNpassb sig_type=std_logic lab=vss}
T {pass switch, no DC current,
gate line only} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 520 0 0 {name=MNclamp l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 490 0 1 {name=lMNclampd sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 220 520 0 0 {name=lMNclampg sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 260 550 0 1 {name=lMNclamps sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 520 0 1 {name=lMNclampb sig_type=std_logic lab=vss}
T {mirror gates to vss} 200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 520 0 0 {name=MPinv l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 550 0 1 {name=lMPinvd sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 460 520 0 0 {name=lMPinvg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 500 490 0 1 {name=lMPinvs sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 520 0 1 {name=lMPinvb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 0 {name=MNinv l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 1 {name=lMNinvd sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 700 520 0 0 {name=lMNinvg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 550 0 1 {name=lMNinvs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 520 0 1 {name=lMNinvb sig_type=std_logic lab=vss}
T {inverter for enb, which drives
about ten small clamp gates} 460 570 0 0 0.2 0.2 {}
