v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdda}
C {iopin.sym} 0 700 0 1 {name=p1 lab=vss}
C {ipin.sym} 20 580 0 0 {name=p2 lab=cbpre}
C {ipin.sym} 20 610 0 0 {name=p3 lab=cbpre_b}
C {iopin.sym} 640 140 0 0 {name=p5 lab=cb}
C {iopin.sym} 900 120 0 0 {name=p6 lab=nc}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 60 0 0 {name=MPS4 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 150 0 0 {name=SWRP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 330 0 0 {name=MSKR l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 140 450 0 0 {name=RDKR w=5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 100 0 0 {name=MPS5 l=2u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 340 0 0 {name=MKD1 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 460 0 0 {name=MKD2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 580 300 0 0 {name=CB model=cap_cmim w=73u l=73u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 460 0 0 {name=MSK l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 840 580 0 0 {name=RDK w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 340 0 1 {name=MKC l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 320 1 0 {name=SWHK l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 290 0 0 {name=DHK l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1120 400 0 0 {name=CHK model=cap_cmim w=18u l=18u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 180 1 0 {name=SWCBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 250 0 0 {name=DCBP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 140 330 0 1 {name=l0 lab=vss}
T {SWCBP 1u/0.45u
recentres Cb every line} 350 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 160 0 1 {name=l1 lab=cbpre}
C {lab_pin.sym} 380 220 0 1 {name=l2 lab=vss}
T {DCBP 0.5u/0.45u
dummy} 420 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 250 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l4 lab=cbpre_b}
T {CB 73u x 73u
8 pF, keeps the
balancing loop at 55
deg with R_ns doubled} 600 290 0 0 0.2 0.2 {}
T {MSK 1u/5u
long device in
strong inversion
keeps gm low} 885 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 460 0 1 {name=l5 lab=vss}
T {RDK 0.5u/192u
100 kOhm degeneration,
gm near 5 uS over 0.5
to 4.5 uA} 855 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 340 0 0 {name=l6 lab=vss}
T {MPS5 0.8u/2u
1 uA for the
sink cascode
bias} 1390 75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 100 0 0 {name=l7 lab=ib_s}
T {MKD1 2u/10u
two weak diodes
put the cascode
gate near 2.1 V
and leave MPS5
0.7 V at ss_cold} 1405 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 340 0 1 {name=l8 lab=vss}
T {MKD2 2u/10u
second diode} 1390 470 0 0 0.2 0.2 {}
C {ipin.sym} 20 60 0 0 {name=p4 lab=ib_s}
C {opin.sym} 1160 280 0 0 {name=p7 lab=kcg}
C {lab_pin.sym} 100 150 0 0 {name=l9 lab=cbpre_b}
C {lab_pin.sym} 140 60 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 140 150 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 1240 300 0 1 {name=l12 lab=cbpre_b}
C {lab_pin.sym} 1240 360 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 960 290 0 0 {name=l14 lab=cbpre}
C {lab_pin.sym} 1000 290 0 1 {name=l15 lab=vdda}
T {Sink: Cb, the balancing sink, its cascode with a held gate, and the switched mid-range replica} 0 -80 0 0 0.4 0.4 {}
T {SWRP 4u/0.4u
powers the replica in
cbpre. In the drain, so
MPS4's source is vdda} 200 125 0 0 0.2 0.2 {}
T {MPS4 20u/2u
25 uA, ten times the
mid-range, so the
replica is stiff} 200 35 0 0 0.2 0.2 {}
T {MSKR 10u/5u
sink replica at ten
times the width} 185 330 0 0 0.2 0.2 {}
T {RDKR 5u/192u
10 kOhm, a tenth
of RDK} 155 440 0 0 0.2 0.2 {}
T {MKC 4u/1u
cascode isolates
the sink from NC} 890 380 0 0 0.2 0.2 {}
T {SWHK 2u/0.4u PMOS
samples the cascode
bias in cbpre. An NMOS
left kcg floating at
ss_cold, vdda 3.0 V} 1170 190 0 0 0.2 0.2 {}
T {DHK 1u/0.4u
dummy} 990 210 0 0 0.2 0.2 {}
T {CHK 18u x 18u
0.5 pF holds the
cascode gate} 1135 400 0 0 0.2 0.2 {}
N 0 0 140 0 {}
N 0 700 140 700 {}
N 20 60 100 60 {}
N 80 260 80 330 {}
N 80 260 140 260 {}
N 80 330 100 330 {}
N 140 0 140 30 {}
N 140 0 1360 0 {}
N 140 90 140 120 {}
N 140 180 140 200 {}
N 140 200 140 260 {}
N 140 200 350 200 {}
N 140 260 140 300 {}
N 140 360 140 420 {}
N 140 480 140 700 {}
N 140 700 580 700 {}
N 380 200 380 220 {}
N 410 200 460 200 {}
N 460 200 460 220 {}
N 460 200 520 200 {}
N 460 280 520 280 {}
N 520 200 520 280 {}
N 520 200 580 200 {}
N 580 200 580 270 {}
N 580 200 640 200 {}
N 580 330 580 700 {}
N 580 700 720 700 {}
N 640 140 640 200 {}
N 640 200 720 200 {}
N 720 200 780 200 {}
N 720 700 840 700 {}
N 780 200 780 460 {}
N 780 460 800 460 {}
N 840 120 840 310 {}
N 840 120 900 120 {}
N 840 370 840 430 {}
N 840 490 840 550 {}
N 840 610 840 700 {}
N 840 700 1120 700 {}
N 880 340 1000 340 {}
N 1000 260 1060 260 {}
N 1000 320 1000 340 {}
N 1000 340 1060 340 {}
N 1060 260 1060 340 {}
N 1060 340 1120 340 {}
N 1120 340 1120 370 {}
N 1120 340 1160 340 {}
N 1120 430 1120 700 {}
N 1120 700 1360 700 {}
N 1160 280 1160 340 {}
N 1160 340 1210 340 {}
N 1240 340 1240 360 {}
N 1270 340 1300 340 {}
N 1300 250 1300 340 {}
N 1300 250 1360 250 {}
N 1300 340 1320 340 {}
N 1300 400 1300 460 {}
N 1300 400 1360 400 {}
N 1300 460 1320 460 {}
N 1360 0 1360 70 {}
N 1360 0 1520 0 {}
N 1360 70 1380 70 {}
N 1360 100 1380 100 {}
N 1360 130 1360 250 {}
N 1360 250 1360 310 {}
N 1360 370 1360 400 {}
N 1360 400 1360 430 {}
N 1360 460 1380 460 {}
N 1360 490 1360 700 {}
N 1360 490 1380 490 {}
N 1360 700 1520 700 {}
N 1380 70 1380 100 {}
N 1380 460 1380 490 {}
