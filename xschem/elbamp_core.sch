v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {elbamp_core.sch  OTA and CMFB, the drawn block} -200 -400 0 0 0.4 0.4 {}
T {The 10 uA from the bias cell is taken by the OTA's PMOS diode (iref),
which also biases the CMFB tails. The CMFB senses the channel outputs outp and outn.} -200 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=sump}
C {devices/iopin.sym} -200 0 0 0 {name=p4 lab=sumn}
C {devices/iopin.sym} -200 40 0 0 {name=p5 lab=oap}
C {devices/iopin.sym} -200 80 0 0 {name=p6 lab=oan}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=outn}
C {devices/iopin.sym} -200 200 0 0 {name=p9 lab=iref}
C {devices/iopin.sym} -200 240 0 0 {name=p10 lab=en}
C {devices/iopin.sym} -200 280 0 0 {name=p11 lab=enb}
T {amplifier and common-mode loop} 0 -80 0 0 0.3 0.3 {}
C {elbamp_ota.sym} 0 0 0 0 {name=xota}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l3 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} -100 -10 0 0 {name=l4 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l5 sig_type=std_logic lab=oap}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l6 sig_type=std_logic lab=oan}
C {devices/lab_pin.sym} 100 10 0 1 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 100 30 0 1 {name=l16 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -100 10 0 0 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -100 30 0 0 {name=l8 sig_type=std_logic lab=vcmn}
C {elbamp_cmfb.sym} 500 0 0 0 {name=xcmfb}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 70 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 0 0 0 {name=l12 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 20 0 0 {name=l13 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l14 sig_type=std_logic lab=vcmn}
C {devices/lab_pin.sym} 600 0 0 1 {name=l17 sig_type=std_logic lab=en}
