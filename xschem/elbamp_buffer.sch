v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {elbamp_buffer.sch  constant-gm rail-to-rail class-AB buffer} -200 -460 0 0 0.4 0.4 {}
T {Complementary input pairs with current switches, a folded-cascode summing circuit with a
floating current source, and a class-AB push-pull output. The pairs run near weak inversion,
where gm follows the tail current, so the tail of the pair turning off is moved into the other
pair. Both moves are 1:1.6, and each switch has its own gate bias (vsn, vsp) apart from the
cascode biases, both set for the least harmonic error at 2 MHz. iref is taken by the PMOS
diode MPB and every bias is made here.} -200 -400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -200 0 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -200 40 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -200 80 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=enb}
T {bias from iref} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode of iref, 10 uA, the
unit of every PMOS mirror} -40 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MPT l=1u w=37.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {P tail, 3.75 units, 37.5 uA. Raised
from 25 uA so the 2 MHz Miller
current swings the pair through
a smaller share of its tail} 280 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MPS1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {one unit into MNB} 600 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MNB l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {NMOS reference diode,
saturates near 0.2 V} 920 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MNT l=1u w=18.75u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {N tail, 3.75 units, 37.5 uA,
as MPT} 1240 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPS3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {half unit into MNC} 1560 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MNC l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1/4 um at 5 uA, Vgs + 0.4 V
for the N cascodes} 1880 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MNS2 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l29 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {half unit out of MPC} 2200 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 0 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l33 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2/2 um at 5 uA, the density of
the former 4/2 um at 10 uA, at
which MP7 and MP8 keep saturation
at ff and 85 C} 2520 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 0 0 0 {name=MPS4 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l177 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l178 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {half unit into MNW} 2840 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=MNW l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l181 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l182 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l184 sig_type=std_logic lab=vss}
T {1/8 um, N switch gate apart
from vcn and 0.28 V above it,
so the N tail moves at a higher
input, where the handover kink
gave the least HD4 and HD5} 3160 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 0 0 0 {name=MNS3 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3540 -30 0 1 {name=l185 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l186 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3540 30 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 0 0 1 {name=l188 sig_type=std_logic lab=vss}
T {half unit out of MPW} 3480 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 0 0 0 {name=MPW l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3860 30 0 1 {name=l189 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l190 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 3860 -30 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {3/2 um, P switch gate apart
from vcp, 0.11 V nearer vdd} 3800 50 0 0 0.18 0.18 {}
T {class-AB bias stacks} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPS2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l37 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l38 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {half unit into the
NMOS class-AB stack} -40 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 300 0 0 {name=MNA2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 1 {name=l41 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 300 300 0 0 {name=l42 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 340 330 0 1 {name=l43 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 340 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MN10 / 10 at 5 uA} 280 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 0 {name=MNA1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 270 0 1 {name=l45 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 620 300 0 0 {name=l46 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 660 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MNO / 133, sets the MNO
quiescent current, 0.83 mA
at tt with the output at vdd/2} 600 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 300 0 0 {name=MNS1 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 1 {name=l49 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 940 300 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 980 330 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {half unit out of the
PMOS class-AB stack} 920 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 300 0 0 {name=MPA2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l53 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l54 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l55 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {MP10 / 10 at 5 uA} 1240 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPA1 l=0.5u w=3.56u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l57 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l58 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {MPO / 135, sets the MPO
quiescent current} 1560 350 0 0 0.18 0.18 {}
T {complementary input pairs} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l61 sig_type=std_logic lab=fpr}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {gm/Id 20 at 19 uA, near weak
inversion so gm follows Id} -40 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=MN2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l65 sig_type=std_logic lab=fpl}
C {devices/lab_pin.sym} 300 600 0 0 {name=l66 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 340 630 0 1 {name=l67 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 340 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as MN1} 280 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 600 0 0 {name=MP1 l=1u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=l69 sig_type=std_logic lab=fbr}
C {devices/lab_pin.sym} 620 600 0 0 {name=l70 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 660 570 0 1 {name=l71 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 660 600 0 1 {name=l72 sig_type=std_logic lab=tailp}
T {gm/Id 17, three times the NMOS
width for near-equal gm, own n-well
tied to the tail against body effect} 600 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MP2 l=1u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l73 sig_type=std_logic lab=fbl}
C {devices/lab_pin.sym} 940 600 0 0 {name=l74 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 980 570 0 1 {name=l75 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 980 600 0 1 {name=l76 sig_type=std_logic lab=tailp}
T {as MP1} 920 650 0 0 0.18 0.18 {}
T {current switches and tail moves} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MSWP l=1u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l77 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} -20 900 0 0 {name=l78 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 20 870 0 1 {name=l79 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 20 900 0 1 {name=l80 sig_type=std_logic lab=tailp}
T {switch, takes the P tail
as the P pair runs out
of headroom. Gate on vsp,
width with the tail} -40 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 900 0 0 {name=MNM1 l=1u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 870 0 1 {name=l81 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 300 900 0 0 {name=l82 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 340 930 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 900 0 1 {name=l84 sig_type=std_logic lab=vss}
T {diode of the 5:8 move} 280 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 900 0 0 {name=MNM3 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 1 {name=l85 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 620 900 0 0 {name=l86 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 660 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 900 0 1 {name=l88 sig_type=std_logic lab=vss}
T {1:1.6, the N pair alone runs
at 97.5 uA. Chosen with vsp
and vsn for the least harmonic
error at 2 MHz at tt and slow_hot} 600 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 900 0 0 {name=MSWN l=1u w=45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 1 {name=l89 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 940 900 0 0 {name=l90 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 980 930 0 1 {name=l91 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 980 900 0 1 {name=l92 sig_type=std_logic lab=vss}
T {switch, takes the N tail
as the N pair turns off.
Gate on vsn, width with
the tail} 920 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 900 0 0 {name=MPM1 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l93 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l94 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 900 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {diode of the 5:8 move} 1240 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MPM3 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l97 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l98 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {1:1.6 as MNM3. 1:1.8 gave
the same error and draws more
where the output rests low} 1560 950 0 0 0.18 0.18 {}
T {folded-cascode summing circuit} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP5 l=0.5u w=61.2u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l101 sig_type=std_logic lab=fpl}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l102 sig_type=std_logic lab=gtop}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {top mirror, widened 6 % with the
N tail so that the output keeps its
rest current. The floating source
carries 77 uA at tt, below the
97.5 uA of the N pair alone, so a
full-scale step there can cut MP8} -40 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1200 0 0 {name=MP6 l=0.5u w=61.2u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l105 sig_type=std_logic lab=fpr}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l106 sig_type=std_logic lab=gtop}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {as MP5} 280 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1200 0 0 {name=MP7 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l109 sig_type=std_logic lab=gtop}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l110 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l111 sig_type=std_logic lab=fpl}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {cascode, 0.26 V over
saturation at tt} 600 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1200 0 0 {name=MP8 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l113 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l114 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l115 sig_type=std_logic lab=fpr}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {as MP7} 920 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1200 0 0 {name=MN5 l=0.5u w=25.8u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l117 sig_type=std_logic lab=fbl}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l118 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l120 sig_type=std_logic lab=vss}
T {bottom mirror, as MP5} 1240 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MN6 l=0.5u w=25.8u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l121 sig_type=std_logic lab=fbr}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l122 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {as MN5} 1560 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1200 0 0 {name=MN7 l=0.5u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l125 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l126 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l127 sig_type=std_logic lab=fbl}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {cascode, 0.26 V over
saturation at tt} 1880 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1200 0 0 {name=MN8 l=0.5u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1170 0 1 {name=l129 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l130 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2260 1230 0 1 {name=l131 sig_type=std_logic lab=fbr}
C {devices/lab_pin.sym} 2260 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {as MN7} 2200 1250 0 0 0.18 0.18 {}
T {floating source, class-AB control and output} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MP9 l=0.5u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l133 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l134 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l135 sig_type=std_logic lab=gtop}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {floating source, replica
of MP10, five units} -40 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1500 0 0 {name=MN9 l=0.5u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1470 0 1 {name=l137 sig_type=std_logic lab=gtop}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l138 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 340 1530 0 1 {name=l139 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} 340 1500 0 1 {name=l140 sig_type=std_logic lab=vss}
T {floating source, replica
of MN10, five units} 280 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1500 0 0 {name=MP10 l=0.5u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l141 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l142 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 660 1470 0 1 {name=l143 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 660 1500 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {class-AB control, five units,
about 52 uA at rest} 600 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1500 0 0 {name=MN10 l=0.5u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1470 0 1 {name=l145 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l146 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l147 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 980 1500 0 1 {name=l148 sig_type=std_logic lab=vss}
T {class-AB control, five units,
about 25 uA at rest} 920 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1500 0 0 {name=MPO l=0.5u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l149 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=l150 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1300 1470 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1500 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {gm/Id 7.8 at 0.83 mA, 6.4 mS,
0.2 V saturation for swing} 1240 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MNO l=0.5u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l153 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l154 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l156 sig_type=std_logic lab=vss}
T {gm/Id 9.7 at 0.83 mA, 8.1 mS} 1560 1550 0 0 0.18 0.18 {}
T {Miller compensation} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RZP w=2e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l157 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l158 sig_type=std_logic lab=zp}
T {9.5 um, about 1.2 kOhm. The return
ratio flattens near gm_in x Rz above
the zero, so Rz sets the gain margin
on 10 pF. Raised from 8.5 um with
the 1.35x input gm for phase margin
on 50 pF at the fast corners} -40 1850 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 320 1800 0 0 {name=CCP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l159 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l160 sig_type=std_logic lab=out}
T {2.41 pF, brings the zero back
near the 50 pF output pole. Kept
with the 1.5x tails, which raise
the in-place crossover by 30 %} 280 1850 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 640 1800 0 0 {name=RZN w=2e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 1770 0 1 {name=l161 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 640 1830 0 1 {name=l162 sig_type=std_logic lab=zn}
T {as RZP} 600 1850 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 960 1800 0 0 {name=CCN model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1770 0 1 {name=l163 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 960 1830 0 1 {name=l164 sig_type=std_logic lab=out}
T {as CCP} 920 1850 0 0 0.18 0.18 {}
T {wire loads, estimate until drawn} 0 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=CWout model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l165 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l166 sig_type=std_logic lab=vss}
T {output route} -40 2150 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 320 2100 0 0 {name=CWgp model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 1 {name=l167 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l168 sig_type=std_logic lab=vss}
T {PMOS gate line} 280 2150 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 640 2100 0 0 {name=CWgn model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 640 2070 0 1 {name=l169 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 640 2130 0 1 {name=l170 sig_type=std_logic lab=vss}
T {NMOS gate line} 600 2150 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 960 2100 0 0 {name=CWinp model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 960 2070 0 1 {name=l171 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 960 2130 0 1 {name=l172 sig_type=std_logic lab=vss}
T {from the OTA} 920 2150 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2100 0 0 {name=CWinn model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2070 0 1 {name=l173 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1280 2130 0 1 {name=l174 sig_type=std_logic lab=vss}
T {feedback line} 1240 2150 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=CWiref model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1600 2070 0 1 {name=l175 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1600 2130 0 1 {name=l176 sig_type=std_logic lab=vss}
T {from the bias cell} 1560 2150 0 0 0.18 0.18 {}
T {power-down clamps} 0 2300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MPoffb l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=lMPoffbd sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 2400 0 0 {name=lMPoffbg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 2370 0 1 {name=lMPoffbs sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=lMPoffbb sig_type=std_logic lab=vdd}
T {holds iref at vdd with en low,
so every PMOS mirror is off} -40 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2400 0 0 {name=MNoffb l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2370 0 1 {name=lMNoffbd sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 2400 0 0 {name=lMNoffbg sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 340 2430 0 1 {name=lMNoffbs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2400 0 1 {name=lMNoffbb sig_type=std_logic lab=vss}
T {holds vbn at vss, every
NMOS mirror off} 280 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2400 0 0 {name=MPoffp l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 2430 0 1 {name=lMPoffpd sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 2400 0 0 {name=lMPoffpg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 660 2370 0 1 {name=lMPoffps sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 2400 0 1 {name=lMPoffpb sig_type=std_logic lab=vdd}
T {MPO gate to vdd, so no output
device conducts. About 2 fF on gp} 600 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2400 0 0 {name=MNoffn l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2370 0 1 {name=lMNoffnd sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 940 2400 0 0 {name=lMNoffng sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 980 2430 0 1 {name=lMNoffns sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 2400 0 1 {name=lMNoffnb sig_type=std_logic lab=vss}
T {MNO gate to vss, about
1 fF on gn} 920 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2400 0 0 {name=MPoffa l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 2430 0 1 {name=lMPoffad sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 1260 2400 0 0 {name=lMPoffag sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=lMPoffas sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 2400 0 1 {name=lMPoffab sig_type=std_logic lab=vdd}
T {class-AB gate to vdd. Left floating,
MP9 and MP10 conduct between the
clamped gp and gn (74 uA in all)} 1240 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MNoffa l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=lMNoffad sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=lMNoffag sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=lMNoffas sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=lMNoffab sig_type=std_logic lab=vss}
T {as MPoffa for MN9 and MN10} 1560 2450 0 0 0.18 0.18 {}
