v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdda}
C {iopin.sym} 0 640 0 1 {name=p1 lab=vss}
C {ipin.sym} 20 240 0 0 {name=p2 lab=ref}
C {ipin.sym} 20 270 0 0 {name=p3 lab=ref_b}
C {ipin.sym} 20 300 0 0 {name=p4 lab=trm}
C {ipin.sym} 20 330 0 0 {name=p5 lab=trm_b}
C {ipin.sym} 20 100 0 0 {name=p6 lab=ib_s}
C {opin.sym} 2340 180 0 0 {name=p7 lab=rf}
C {ipin.sym} 480 360 0 0 {name=p8 lab=trim0}
C {ipin.sym} 720 360 0 0 {name=p9 lab=trim1}
C {ipin.sym} 960 360 0 0 {name=p10 lab=trim2}
C {ipin.sym} 1200 360 0 0 {name=p11 lab=trim3}
C {ipin.sym} 1440 360 0 0 {name=p12 lab=trim4}
C {ipin.sym} 1680 360 0 0 {name=p13 lab=trim5}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 100 0 0 {name=MPS2 l=2u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 100 350 0 0 {name=RR w=0.5u l=435u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 100 580 0 0 {name=RT w=1u l=7.2u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2240 230 0 0 {name=CST1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 1 0 {name=SWREF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 230 0 0 {name=DREF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 560 230 0 0 {name=CT0 model=cap_cmim w=3.66u l=3.66u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 800 230 0 0 {name=CT1 model=cap_cmim w=3.66u l=7.32u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1040 230 0 0 {name=CT2 model=cap_cmim w=7.32u l=7.32u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1280 230 0 0 {name=CT3 model=cap_cmim w=7.32u l=14.64u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1520 230 0 0 {name=CT4 model=cap_cmim w=14.64u l=14.64u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1760 230 0 0 {name=CT5 model=cap_cmim w=14.64u l=29.28u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2000 230 0 0 {name=CTO model=cap_cmim w=14.64u l=29.28u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 400 0 0 {name=MTO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 400 0 0 {name=MTO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {xschem/front_trim_bit.sym} 500 320 0 0 {name=xbit0}
C {xschem/front_trim_bit.sym} 740 320 0 0 {name=xbit1}
C {xschem/front_trim_bit.sym} 980 320 0 0 {name=xbit2}
C {xschem/front_trim_bit.sym} 1220 320 0 0 {name=xbit3}
C {xschem/front_trim_bit.sym} 1460 320 0 0 {name=xbit4}
C {xschem/front_trim_bit.sym} 1700 320 0 0 {name=xbit5}
T {MPS2 3.6u/2u
4.5 uA through RR
sets the programming
reference near 1.0 V} 130 75 0 0 0.2 0.2 {}
T {RR 0.5u/435u
226 kOhm, rppd like
RNS so the reference
tracks it, puts rf
near 1.0 V, clear of
Mb1's 0.6 V source} 115 335 0 0 0.2 0.2 {}
T {RT 1u/7.2u
1.9 kOhm tap, 8.6 mV
sets 160 pA trim
steps at R_ns 330
kOhm: +/-5 nA reach} 115 565 0 0 0.2 0.2 {}
T {SWREF 1u/0.45u
samples the
reference
while
regulating} 170 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 140 0 1 {name=l0 lab=ref}
C {lab_pin.sym} 200 200 0 1 {name=l1 lab=vss}
T {DREF 0.5u/0.45u
dummy} 360 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 230 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 360 230 0 0 {name=l3 lab=ref_b}
T {CT0 3.66u x 3.66u
unit trim step,
21 fF, large beside
the wiring to rf} 575 215 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 300 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 600 480 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 480 390 0 0 {name=l6 lab=trm}
C {lab_pin.sym} 480 420 0 0 {name=l7 lab=trm_b}
T {CT1 3.66u x 7.32u
2 units} 815 215 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 300 0 1 {name=l8 lab=vdda}
C {lab_pin.sym} 840 480 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 720 390 0 0 {name=l10 lab=trm}
C {lab_pin.sym} 720 420 0 0 {name=l11 lab=trm_b}
T {CT2 7.32u x 7.32u
4 units} 1055 215 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 300 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} 1080 480 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 960 390 0 0 {name=l14 lab=trm}
C {lab_pin.sym} 960 420 0 0 {name=l15 lab=trm_b}
T {CT3 7.32u x 14.64u
8 units} 1295 215 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 300 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 1320 480 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1200 390 0 0 {name=l18 lab=trm}
C {lab_pin.sym} 1200 420 0 0 {name=l19 lab=trm_b}
T {CT4 14.64u x 14.64u
16 units} 1535 215 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 300 0 1 {name=l20 lab=vdda}
C {lab_pin.sym} 1560 480 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1440 390 0 0 {name=l22 lab=trm}
C {lab_pin.sym} 1440 420 0 0 {name=l23 lab=trm_b}
T {CT5 14.64u x 29.28u
32 units} 1775 215 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 300 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 1800 480 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1680 390 0 0 {name=l26 lab=trm}
C {lab_pin.sym} 1680 420 0 0 {name=l27 lab=trm_b}
T {CTO 14.64u x 29.28u
32 units stepped
up to centre the
range} 2015 215 0 0 0.2 0.2 {}
T {MTO2 1u/0.45u
and at vtr
while
programming} 1950 450 0 1 0.2 0.2 {}
T {MTO1 1u/0.45u
offset plate
at vss while
idle} 2230 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 400 0 0 {name=l28 lab=trm}
C {lab_pin.sym} 2120 400 0 0 {name=l29 lab=trm_b}
C {lab_pin.sym} 2000 400 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2160 400 0 1 {name=l31 lab=vss}
T {CST1 36.5u x 36.5u
2 pF reference
shared by
balance and
program} 2255 215 0 0 0.2 0.2 {}
T {Trim and reference: the programming reference on Cst1 and its trim plates} 0 -80 0 0 0.4 0.4 {}
N 0 0 100 0 {}
N 0 640 100 640 {}
N 20 100 60 100 {}
N 100 0 100 70 {}
N 100 0 2340 0 {}
N 100 70 120 70 {}
N 100 100 120 100 {}
N 100 130 100 180 {}
N 100 180 100 320 {}
N 100 180 170 180 {}
N 100 380 100 520 {}
N 100 520 100 550 {}
N 100 520 560 520 {}
N 100 610 100 640 {}
N 100 640 2160 640 {}
N 120 70 120 100 {}
N 200 180 200 200 {}
N 230 180 400 180 {}
N 400 180 400 200 {}
N 400 180 460 180 {}
N 400 260 460 260 {}
N 460 180 460 260 {}
N 460 180 560 180 {}
N 560 180 560 200 {}
N 560 180 800 180 {}
N 560 260 560 300 {}
N 560 480 560 520 {}
N 560 520 800 520 {}
N 800 180 800 200 {}
N 800 180 1040 180 {}
N 800 260 800 300 {}
N 800 480 800 520 {}
N 800 520 1040 520 {}
N 1040 180 1040 200 {}
N 1040 180 1280 180 {}
N 1040 260 1040 300 {}
N 1040 480 1040 520 {}
N 1040 520 1280 520 {}
N 1280 180 1280 200 {}
N 1280 180 1520 180 {}
N 1280 260 1280 300 {}
N 1280 480 1280 520 {}
N 1280 520 1520 520 {}
N 1520 180 1520 200 {}
N 1520 180 1760 180 {}
N 1520 260 1520 300 {}
N 1520 480 1520 520 {}
N 1520 520 1760 520 {}
N 1760 180 1760 200 {}
N 1760 180 2000 180 {}
N 1760 260 1760 300 {}
N 1760 480 1760 520 {}
N 1760 520 2000 520 {}
N 2000 180 2000 200 {}
N 2000 180 2240 180 {}
N 2000 260 2000 300 {}
N 2000 300 2000 370 {}
N 2000 300 2160 300 {}
N 2000 430 2000 520 {}
N 2160 300 2160 370 {}
N 2160 430 2160 640 {}
N 2160 640 2240 640 {}
N 2240 180 2240 200 {}
N 2240 180 2340 180 {}
N 2240 260 2240 640 {}
N 2240 640 2340 640 {}
