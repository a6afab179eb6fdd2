v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdda}
C {iopin.sym} 0 900 0 1 {name=p1 lab=vss}
C {ipin.sym} 1600 40 0 1 {name=p2 lab=reg}
C {ipin.sym} 1600 70 0 1 {name=p3 lab=reg_b}
C {ipin.sym} 1600 100 0 1 {name=p4 lab=byp}
C {ipin.sym} 1600 130 0 1 {name=p5 lab=byp_b}
C {ipin.sym} 20 120 0 0 {name=p6 lab=vcol}
C {opin.sym} 20 420 0 1 {name=p7 lab=vpark}
C {ipin.sym} 380 180 0 0 {name=p8 lab=ib_s}
C {ipin.sym} 740 460 0 0 {name=p9 lab=a1o}
C {iopin.sym} 1080 560 0 0 {name=p10 lab=ns}
C {iopin.sym} 1240 380 0 0 {name=p11 lab=nc}
C {opin.sym} 880 320 0 0 {name=p12 lab=g}
C {ipin.sym} 1600 240 0 1 {name=p13 lab=rego}
C {sg13g2_pr/rppd.sym} 800 140 0 0 {name=RS w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 240 0 1 {name=MREG l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 980 190 2 0 {name=RZ w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 980 100 2 0 {name=CST2 model=cap_cmim w=115u l=115u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 260 1 1 {name=SWREG l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 290 0 0 {name=DREG l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 190 2 0 {name=SWBYP l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 290 0 0 {name=DBYP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1420 300 0 0 {name=CPG model=cparasitic C=50f spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 460 0 0 {name=MSENS l=0.6u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 680 0 0 {name=MB1 l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 800 790 0 0 {name=RB w=2u l=61u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 960 620 0 0 {name=RNS w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 880 620 0 0 {name=CPN model=cparasitic C=50f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1180 440 0 0 {name=CPC model=cparasitic C=200f spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 120 0 1 {name=MPS0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 120 0 0 {name=MPS1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 680 0 1 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 580 790 0 0 {name=RBR w=0.5u l=123u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 120 0 0 {name=MPS3 l=2u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 660 0 0 {name=MNP0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 660 0 1 {name=MNP1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 200 0 0 {name=MPK l=0.6u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
T {MPK 5u/0.6u
Msens replica at one
tenth, parks its
gate at the balanced
current} 150 290 0 1 0.2 0.2 {}
T {MNP1 2u/2u
pulls the park
current out of the
replica} 150 710 0 1 0.2 0.2 {}
T {MNP0 2u/2u
park sink
reference} 330 680 0 0 0.2 0.2 {}
T {MPS3 3.6u/2u
4.45 uA for
the park
replica} 330 95 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 120 0 0 {name=l0 lab=ib_s}
T {MPS0 4u/2u
ib_s diode, 5 uA} 440 195 0 1 0.2 0.2 {}
T {MPS1 4u/2u
5 uA into MB0} 610 95 0 0 0.2 0.2 {}
T {MB0 4u/1u
reference
for MB1} 540 720 0 1 0.2 0.2 {}
C {lab_pin.sym} 580 680 0 0 {name=l1 lab=vss}
T {RBR 0.5u/123u
64 kOhm, eight
times RB} 560 775 0 1 0.2 0.2 {}
T {RS 2u/15u
2 kOhm
degeneration, 0.45
V at 226 uA, sets
gm near 0.4 mS and
Mreg noise near
4kT/RS} 815 65 0 0 0.2 0.2 {}
T {MREG 100u/0.5u ng=10
226 uA at about
0.3 V overdrive,
leaves 0.4 V to
the column at vdda
3.0 V} 750 250 0 1 0.2 0.2 {}
C {lab_pin.sym} 800 240 0 0 {name=l2 lab=vdda}
T {MSENS 50u/0.6u ng=5
44.5 uA, gm near 0.5
mS puts the NC pole
near 8e7 rad/s} 820 465 0 0 0.2 0.2 {}
T {MB1 32u/1u ng=4
40 uA sense
bias, eight
times MB0} 750 720 0 1 0.2 0.2 {}
C {lab_pin.sym} 800 680 0 1 {name=l3 lab=vss}
T {RB 2u/61u
8 kOhm degeneration
keeps Mb1 noise
below half of Mreg} 780 810 0 1 0.2 0.2 {}
T {CPN 50f
estimated
wire load} 885 660 0 0 0.2 0.2 {}
T {RNS 0.5u/385u
200 kOhm sense
resistance, rppd because
rhigh moved ns by 0.35 V
over the corners} 975 605 0 0 0.2 0.2 {}
T {CPC 200f
estimated wire
load of the
column pin and
wiring} 1190 475 0 0 0.2 0.2 {}
T {RZ 0.5u/38u
20 kOhm zero for
60 deg at Icol
10 and 183 uA} 965 150 0 1 0.2 0.2 {}
T {CST2 115u x 115u
20 pF, 40 times Mreg's
gate capacitance} 995 70 0 0 0.2 0.2 {}
T {SWBYP 8u/0.4u
about 200 Ohm bypass
of RZ while held} 1120 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 190 0 1 {name=l4 lab=byp_b}
C {lab_pin.sym} 1060 190 0 0 {name=l5 lab=vdda}
T {DBYP 4u/0.4u
dummy} 1150 335 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 290 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 1120 290 0 0 {name=l7 lab=byp}
T {DREG 1u/0.4u
half-size dummy
takes back the
hold charge} 1310 335 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 290 0 1 {name=l8 lab=vdda}
C {lab_pin.sym} 1280 290 0 0 {name=l9 lab=reg}
T {CPG 50f
estimated
wire load} 1430 340 0 0 0.2 0.2 {}
T {SWREG 2u/0.4u
hold switch, PMOS
because the gate
sits near 2 V} 1480 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 280 0 1 {name=l10 lab=reg_b}
C {lab_pin.sym} 1500 220 0 1 {name=l11 lab=vdda}
T {Sense and hold: Mreg and its held gate, Msens, Mb1, R_ns and the park replica} 0 -80 0 0 0.4 0.4 {}
N 0 0 300 0 {}
N 0 900 180 900 {}
N 20 120 180 120 {}
N 20 420 180 420 {}
N 120 200 120 260 {}
N 120 200 140 200 {}
N 120 260 180 260 {}
N 160 660 160 690 {}
N 160 660 180 660 {}
N 160 690 180 690 {}
N 180 120 180 170 {}
N 180 170 200 170 {}
N 180 200 200 200 {}
N 180 230 180 260 {}
N 180 260 180 420 {}
N 180 420 180 630 {}
N 180 690 180 900 {}
N 180 900 300 900 {}
N 200 170 200 200 {}
N 220 660 240 660 {}
N 240 600 240 660 {}
N 240 600 300 600 {}
N 240 660 260 660 {}
N 300 0 300 90 {}
N 300 0 460 0 {}
N 300 90 320 90 {}
N 300 120 320 120 {}
N 300 150 300 600 {}
N 300 600 300 630 {}
N 300 660 320 660 {}
N 300 690 300 900 {}
N 300 690 320 690 {}
N 300 900 580 900 {}
N 320 90 320 120 {}
N 320 660 320 690 {}
N 380 180 460 180 {}
N 440 90 440 120 {}
N 440 90 460 90 {}
N 440 120 460 120 {}
N 460 0 460 90 {}
N 460 0 580 0 {}
N 460 150 460 180 {}
N 460 180 520 180 {}
N 500 120 520 120 {}
N 520 120 520 180 {}
N 520 120 540 120 {}
N 580 0 580 90 {}
N 580 0 800 0 {}
N 580 90 600 90 {}
N 580 120 600 120 {}
N 580 150 580 630 {}
N 580 630 580 650 {}
N 580 630 640 630 {}
N 580 710 580 760 {}
N 580 820 580 900 {}
N 580 900 800 900 {}
N 600 90 600 120 {}
N 620 680 640 680 {}
N 640 630 640 680 {}
N 640 680 760 680 {}
N 740 460 760 460 {}
N 800 0 800 110 {}
N 800 0 980 0 {}
N 800 170 800 210 {}
N 800 270 800 380 {}
N 800 380 800 430 {}
N 800 380 1180 380 {}
N 800 430 820 430 {}
N 800 460 820 460 {}
N 800 490 800 560 {}
N 800 560 800 650 {}
N 800 560 880 560 {}
N 800 710 800 760 {}
N 800 820 800 900 {}
N 800 900 880 900 {}
N 820 430 820 460 {}
N 840 240 880 240 {}
N 880 240 880 320 {}
N 880 240 980 240 {}
N 880 560 880 590 {}
N 880 560 960 560 {}
N 880 650 880 900 {}
N 880 900 960 900 {}
N 960 560 960 590 {}
N 960 560 1080 560 {}
N 960 650 960 900 {}
N 960 900 1180 900 {}
N 980 0 980 70 {}
N 980 0 1600 0 {}
N 980 130 980 160 {}
N 980 160 1060 160 {}
N 980 220 980 240 {}
N 980 240 1060 240 {}
N 1060 220 1060 240 {}
N 1060 240 1160 240 {}
N 1160 240 1160 260 {}
N 1160 240 1220 240 {}
N 1160 320 1220 320 {}
N 1180 380 1180 410 {}
N 1180 380 1240 380 {}
N 1180 470 1180 900 {}
N 1180 900 1420 900 {}
N 1220 240 1220 320 {}
N 1220 240 1320 240 {}
N 1320 240 1320 260 {}
N 1320 240 1380 240 {}
N 1320 320 1380 320 {}
N 1380 240 1380 320 {}
N 1380 240 1420 240 {}
N 1420 240 1420 270 {}
N 1420 240 1470 240 {}
N 1420 330 1420 900 {}
N 1420 900 1600 900 {}
N 1500 220 1500 240 {}
N 1530 240 1600 240 {}
