v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdda}
C {iopin.sym} 0 900 0 1 {name=p1 lab=vss}
C {ipin.sym} 2400 40 0 1 {name=p2 lab=reg}
C {ipin.sym} 2400 70 0 1 {name=p3 lab=reg_b}
C {ipin.sym} 2400 100 0 1 {name=p4 lab=byp}
C {ipin.sym} 2400 130 0 1 {name=p5 lab=byp_b}
C {ipin.sym} 130 180 0 0 {name=p8 lab=ib_s}
C {iopin.sym} 1430 560 0 0 {name=p10 lab=ns}
C {iopin.sym} 1590 380 0 0 {name=p11 lab=nc}
C {opin.sym} 1230 320 0 0 {name=p12 lab=g}
C {ipin.sym} 2400 240 0 1 {name=p13 lab=rego}
C {sg13g2_pr/rppd.sym} 1150 140 0 0 {name=RS w=2u l=22.5u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 240 0 1 {name=MREG l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 1330 190 2 0 {name=RZ w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1330 100 2 0 {name=CST2 model=cap_cmim w=115u l=115u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 260 1 1 {name=SWREG l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 290 0 0 {name=DREG l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 380 3 0 {name=SWREGN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 190 0 0 {name=DREGN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 190 2 0 {name=SWBYP l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 290 0 0 {name=DBYP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1590 190 0 1 {name=SWBYPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 190 0 0 {name=DBYPN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1130 460 0 0 {name=MSENS l=0.6u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 490 480 3 0 {name=SWSER l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 510 0 0 {name=DSER l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 510 0 0 {name=SWDIO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 410 0 0 {name=DDIO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 680 0 0 {name=MB1 l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 1150 790 0 0 {name=RB w=2u l=117u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1310 620 0 0 {name=RNS w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1310 730 0 0 {name=RNS2 w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1390 730 0 0 {name=SWNS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1370 730 0 0 {name=l40 lab=upper}
C {lab_pin.sym} 1410 730 0 1 {name=l41 lab=vss}
C {ipin.sym} 20 480 0 0 {name=p20 lab=upper}
C {lab_wire.sym} 1360 700 0 0 {name=l42 lab=nsr}
C {sg13g2_pr/sg13_hv_pmos.sym} 230 120 0 1 {name=MPS0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 310 120 0 0 {name=MPS1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 680 0 1 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 330 790 0 0 {name=RBR w=0.5u l=236u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 700 3 0 {name=SWHB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 730 0 0 {name=DHB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 860 730 0 0 {name=CHB model=cap_cmim w=64u l=64u m=1 spiceprefix=X hide_texts=true}
T {MPS0 4u/2u
ib_s diode, 5 uA} 190 195 0 1 0.2 0.2 {}
T {MPS1 4u/2u
5 uA into MB0} 360 95 0 0 0.2 0.2 {}
T {MB0 4u/1u
reference
for MB1} 290 720 0 1 0.2 0.2 {}
C {lab_pin.sym} 330 680 0 0 {name=l1 lab=vss}
T {MREG 100u/0.5u ng=10
226 uA at about
0.3 V overdrive,
leaves 0.4 V to
the column at vdda
3.0 V} 1100 250 0 1 0.2 0.2 {}
C {lab_pin.sym} 1150 240 0 0 {name=l2 lab=vdda}
T {MSENS 50u/0.6u ng=5
44.5 uA, gm near 0.5
mS puts the NC pole
near 8e7 rad/s} 1170 465 0 0 0.2 0.2 {}
T {MB1 32u/1u ng=4
40 uA sense
bias, eight
times MB0} 1100 720 0 1 0.2 0.2 {}
C {lab_pin.sym} 1150 680 0 1 {name=l3 lab=vss}
T {RNS 0.5u/385u
165 kOhm sense
resistance, rppd because
rhigh moved ns by 0.35 V
over the corners} 1325 590 0 0 0.2 0.2 {}
T {RNS2 0.5u/385u
doubles R_ns below
code 512, where the
loop is slow} 1325 780 0 0 0.2 0.2 {}
T {SWNS 2u/0.45u
shorts RNS2 from
code 512, set for
the whole line} 1430 745 0 0 0.2 0.2 {}
T {RZ 0.5u/38u
20 kOhm zero for
60 deg at Icol
10 and 183 uA} 1315 150 0 1 0.2 0.2 {}
T {CST2 115u x 115u
20 pF, 40 times Mreg's
gate capacitance} 1345 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1450 190 0 1 {name=l4 lab=byp_b}
C {lab_pin.sym} 1410 190 0 0 {name=l5 lab=vdda}
T {DBYP 4u/0.4u
dummy} 1770 335 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 290 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 1740 290 0 0 {name=l7 lab=byp}
T {DREG 1u/0.4u
half-size dummy
takes back the
hold charge} 1950 335 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 290 0 1 {name=l8 lab=vdda}
C {lab_pin.sym} 1920 290 0 0 {name=l9 lab=reg}
C {lab_pin.sym} 2220 280 0 1 {name=l10 lab=reg_b}
C {lab_pin.sym} 2220 220 0 1 {name=l11 lab=vdda}
C {ipin.sym} 420 460 0 0 {name=p9 lab=a1o}
C {opin.sym} 1060 410 0 0 {name=p6 lab=sg}
C {opin.sym} 560 620 0 0 {name=p7 lab=mbg}
C {ipin.sym} 20 300 0 0 {name=p14 lab=park}
C {ipin.sym} 20 330 0 0 {name=p15 lab=park_b}
C {ipin.sym} 20 360 0 0 {name=p16 lab=sense}
C {ipin.sym} 20 390 0 0 {name=p17 lab=sense_b}
C {ipin.sym} 20 420 0 0 {name=p18 lab=cbpre}
C {ipin.sym} 20 450 0 0 {name=p19 lab=cbpre_b}
C {lab_pin.sym} 490 500 0 1 {name=l20 lab=sense}
C {lab_pin.sym} 490 440 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 640 510 0 0 {name=l22 lab=sense_b}
C {lab_pin.sym} 680 510 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 980 510 0 0 {name=l24 lab=park}
C {lab_pin.sym} 1020 510 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 800 410 0 0 {name=l26 lab=park_b}
C {lab_pin.sym} 840 410 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 470 720 0 1 {name=l28 lab=cbpre}
C {lab_pin.sym} 470 660 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 640 730 0 0 {name=l30 lab=cbpre_b}
C {lab_pin.sym} 680 730 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1610 190 0 1 {name=l32 lab=byp}
C {lab_pin.sym} 1570 190 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1740 190 0 0 {name=l34 lab=byp_b}
C {lab_pin.sym} 1780 190 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1920 190 0 0 {name=l36 lab=reg_b}
C {lab_pin.sym} 1960 190 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2220 400 0 1 {name=l38 lab=reg}
C {lab_pin.sym} 2220 340 0 1 {name=l39 lab=vss}
T {Sense and hold: Mreg and its held gate, Msens with its park and series switches, Mb1 with its held bias, R_ns} 0 -80 0 0 0.4 0.4 {}
T {RS 2u/22.5u
3 kOhm
degeneration, 0.68
V at 226 uA, sets
gm near 0.3 mS and
Mreg noise near
4kT/RS} 1165 65 0 0 0.2 0.2 {}
T {RB 2u/117u
15 kOhm, Mb1
degenerated as far
as ns allows} 1130 810 0 1 0.2 0.2 {}
T {RBR 0.5u/236u
123 kOhm, eight
times RB} 310 775 0 1 0.2 0.2 {}
T {SWSER 2u/0.45u
series switch, opens
while parked} 400 350 0 0 0.2 0.2 {}
T {DSER 1u/0.45u
dummy} 650 560 0 0 0.2 0.2 {}
T {DDIO 1u/0.45u
dummy} 800 320 0 0 0.2 0.2 {}
T {SWDIO 2u/0.45u
parks Msens as
a diode on ns} 1035 575 0 0 0.2 0.2 {}
T {SWHB 1u/0.45u
samples Mb1 bias
in cbpre, small
injection on CHB} 440 750 0 0 0.2 0.2 {}
T {DHB 0.5u/0.45u
dummy} 650 790 0 0 0.2 0.2 {}
T {CHB 64u x 64u
6 pF holds Mb1 gate,
keeps its Cgd from
coupling the ns swing} 875 730 0 0 0.2 0.2 {}
T {SWBYP 8u/0.4u, SWBYPN 4u/0.45u
about 200 Ohm bypass of RZ while
held, NMOS half for a low gate} 1500 40 0 0 0.2 0.2 {}
T {DBYPN 2u/0.45u
dummy} 1770 90 0 0 0.2 0.2 {}
T {DREGN 0.5u/0.45u
dummy} 1950 90 0 0 0.2 0.2 {}
T {SWREG 2u/0.4u
hold switch, PMOS
because the gate
sits near 2 V} 2270 140 0 0 0.2 0.2 {}
T {SWREGN 1u/0.45u
NMOS half, on
where the gate
sits low} 2270 370 0 0 0.2 0.2 {}
N 0 0 210 0 {}
N 0 900 330 900 {}
N 130 180 210 180 {}
N 190 90 190 120 {}
N 190 90 210 90 {}
N 190 120 210 120 {}
N 210 0 210 90 {}
N 210 0 330 0 {}
N 210 150 210 180 {}
N 210 180 270 180 {}
N 250 120 270 120 {}
N 270 120 270 180 {}
N 270 120 290 120 {}
N 330 0 330 90 {}
N 330 0 1150 0 {}
N 330 90 350 90 {}
N 330 120 350 120 {}
N 330 150 330 630 {}
N 330 630 330 650 {}
N 330 630 390 630 {}
N 330 710 330 760 {}
N 330 820 330 900 {}
N 330 900 860 900 {}
N 350 90 350 120 {}
N 370 680 390 680 {}
N 390 630 390 680 {}
N 390 680 440 680 {}
N 420 460 460 460 {}
N 470 660 470 680 {}
N 490 440 490 460 {}
N 500 680 560 680 {}
N 520 460 680 460 {}
N 560 620 560 680 {}
N 560 680 680 680 {}
N 680 460 680 480 {}
N 680 460 740 460 {}
N 680 540 740 540 {}
N 680 680 680 700 {}
N 680 680 740 680 {}
N 680 760 740 760 {}
N 740 460 740 540 {}
N 740 460 840 460 {}
N 740 680 740 760 {}
N 740 680 860 680 {}
N 840 380 900 380 {}
N 840 440 840 460 {}
N 840 460 900 460 {}
N 860 680 860 700 {}
N 860 680 1110 680 {}
N 860 760 860 900 {}
N 860 900 1150 900 {}
N 900 380 900 460 {}
N 900 460 1020 460 {}
N 1020 460 1020 480 {}
N 1020 460 1060 460 {}
N 1020 540 1020 560 {}
N 1020 560 1150 560 {}
N 1060 410 1060 460 {}
N 1060 460 1110 460 {}
N 1150 0 1150 110 {}
N 1150 0 1330 0 {}
N 1150 170 1150 210 {}
N 1150 270 1150 380 {}
N 1150 380 1150 430 {}
N 1150 380 1530 380 {}
N 1150 430 1170 430 {}
N 1150 460 1170 460 {}
N 1150 490 1150 560 {}
N 1150 560 1150 650 {}
N 1150 560 1230 560 {}
N 1150 710 1150 760 {}
N 1150 820 1150 900 {}
N 1150 900 1230 900 {}
N 1170 430 1170 460 {}
N 1190 240 1230 240 {}
N 1230 240 1230 320 {}
N 1230 240 1330 240 {}
N 1230 560 1310 560 {}
N 1230 900 1310 900 {}
N 1310 560 1310 590 {}
N 1310 560 1430 560 {}
N 1310 650 1310 700 {}
N 1310 700 1410 700 {}
N 1310 760 1310 900 {}
N 1410 760 1410 900 {}
N 1310 900 1410 900 {}
N 1410 900 1530 900 {}
N 1330 0 1330 70 {}
N 1330 0 2400 0 {}
N 1330 130 1330 160 {}
N 1330 160 1410 160 {}
N 1330 220 1330 240 {}
N 1330 240 1410 240 {}
N 1410 160 1570 160 {}
N 1410 220 1410 240 {}
N 1410 240 1570 240 {}
N 1530 380 1590 380 {}
N 1530 900 2080 900 {}
N 1570 220 1570 240 {}
N 1570 240 1780 240 {}
N 1780 160 1840 160 {}
N 1780 220 1780 240 {}
N 1780 240 1780 260 {}
N 1780 240 1840 240 {}
N 1780 320 1840 320 {}
N 1840 160 1840 240 {}
N 1840 240 1840 320 {}
N 1840 240 1960 240 {}
N 1960 160 2020 160 {}
N 1960 220 1960 240 {}
N 1960 240 1960 260 {}
N 1960 240 2020 240 {}
N 1960 320 2020 320 {}
N 2020 160 2020 240 {}
N 2020 240 2020 320 {}
N 2020 240 2080 240 {}
N 2080 240 2190 240 {}
N 2080 900 2400 900 {}
N 2190 240 2190 360 {}
N 2220 220 2220 240 {}
N 2220 340 2220 360 {}
N 2250 240 2250 360 {}
N 2250 240 2400 240 {}
