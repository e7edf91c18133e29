v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {elbamp_ota.sch  two-stage Miller OTA, PMOS input} -200 -400 0 0 0.4 0.4 {}
T {A fully differential Miller OTA. inp drives MPinp, whose drain feeds the outp stage,
so outp rises with inp. Every current is a multiple of the 10 uA in vbp.} -200 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -200 0 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -200 40 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -200 80 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=vcmn}
C {devices/iopin.sym} -200 200 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -200 240 0 0 {name=p10 lab=enb}
T {references} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPref l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode of the 10 uA reference,
40/1 unit so that every mirror
saturates near 0.14 V} -40 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MPfix l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {one unit, 10 uA
into the fixed-load diode} 280 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MNfix l=4u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {fixed-load diode,
2 uA a 5/4 finger} 600 50 0 0 0.18 0.18 {}
T {first stage} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPtail l=1u w=640u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {16 units, 160 uA, so the Miller
current is a small share of it (HD3
at 1 MHz), saturates near 0.14 V} -40 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 300 0 0 {name=MPinp l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 330 0 1 {name=l17 sig_type=std_logic lab=drvp}
C {devices/lab_pin.sym} 300 300 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 340 270 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 300 0 1 {name=l20 sig_type=std_logic lab=tail}
T {400 um2 for 0.3 mV sigma,
gm/Id 13 at 80 uA, own n-well
tied to the tail against body effect} 280 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 300 0 0 {name=MPinn l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 330 0 1 {name=l21 sig_type=std_logic lab=drvn}
C {devices/lab_pin.sym} 620 300 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 660 270 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 660 300 0 1 {name=l24 sig_type=std_logic lab=tail}
T {matched to MPinp,
common-centroid when drawn} 600 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 300 0 0 {name=MNfixp l=4u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 1 {name=l25 sig_type=std_logic lab=drvp}
C {devices/lab_pin.sym} 940 300 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 980 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {fixed load 64 uA, 80 % of the side,
so stage 2 turns on with
the CMFB off (start-up)} 920 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 300 0 0 {name=MNfixn l=4u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l29 sig_type=std_logic lab=drvn}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as MNfixp} 1240 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNcmp l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l33 sig_type=std_logic lab=drvp}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l34 sig_type=std_logic lab=vcmn}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {CMFB load 16 uA, 20 % of the side:
at 24 uA the CM loop crossed at 3.4 MHz
with 51 deg at fast_hot, at 16 uA 3.0 MHz} 1560 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 300 0 0 {name=MNcmn l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 270 0 1 {name=l37 sig_type=std_logic lab=drvn}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l38 sig_type=std_logic lab=vcmn}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as MNcmp} 1880 350 0 0 0.18 0.18 {}
T {second stage and compensation} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN2p l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=drvp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {150 uA, gm 1.4 mS keeps
the output pole above 100 MHz} -40 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=MN2n l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 600 0 0 {name=l46 sig_type=std_logic lab=drvn}
C {devices/lab_pin.sym} 340 630 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as MN2p} 280 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 600 0 0 {name=MP2p l=1u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 600 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 660 570 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {15 units, 150 uA} 600 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MP2n l=1u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 600 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 570 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {as MP2p} 920 650 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=RZp w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l57 sig_type=std_logic lab=drvp}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l58 sig_type=std_logic lab=zerop}
T {2 kOhm, above 1/gm of MN2p (0.7 kOhm),
puts a LHP zero near 60 MHz that restores
the phase lost to the smaller CCp} 1240 650 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CCp model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l59 sig_type=std_logic lab=zerop}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l60 sig_type=std_logic lab=outp}
T {2.06 pF, sets the loop gain at 2 MHz
for HD3 margin at slow_hot, crossover
9.3 MHz at fast_hot with 50 pF} 1560 650 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RZn w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l61 sig_type=std_logic lab=drvn}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l62 sig_type=std_logic lab=zeron}
T {as RZp} 1760 650 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CCn model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l63 sig_type=std_logic lab=zeron}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l64 sig_type=std_logic lab=outn}
T {as CCp} 1960 650 0 0 0.18 0.18 {}
T {power-down clamps} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPoffbp l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lMPoffbpd sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMPoffbpg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 970 0 1 {name=lMPoffbps sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=lMPoffbpb sig_type=std_logic lab=vdd}
T {vbp to vdd with en low, every
PMOS source of the core off} -40 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1000 0 0 {name=MNoffbn l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 1 {name=lMNoffbnd sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 1000 0 0 {name=lMNoffbng sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 340 1030 0 1 {name=lMNoffbns sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1000 0 1 {name=lMNoffbnb sig_type=std_logic lab=vss}
T {vbn to vss, the fixed
loads off} 280 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1000 0 0 {name=MNoffdp l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 1 {name=lMNoffdpd sig_type=std_logic lab=drvp}
C {devices/lab_pin.sym} 620 1000 0 0 {name=lMNoffdpg sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 660 1030 0 1 {name=lMNoffdps sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 1000 0 1 {name=lMNoffdpb sig_type=std_logic lab=vss}
T {MN2p gate to vss, so drvp does not
float. About 1 fF on drvp} 600 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1000 0 0 {name=MNoffdn l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=lMNoffdnd sig_type=std_logic lab=drvn}
C {devices/lab_pin.sym} 940 1000 0 0 {name=lMNoffdng sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 980 1030 0 1 {name=lMNoffdns sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1000 0 1 {name=lMNoffdnb sig_type=std_logic lab=vss}
T {as MNoffdp} 920 1050 0 0 0.18 0.18 {}
