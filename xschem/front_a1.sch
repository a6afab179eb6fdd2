v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdda}
C {iopin.sym} 0 900 0 1 {name=p1 lab=vss}
C {ipin.sym} 20 60 0 0 {name=p2 lab=sense}
C {ipin.sym} 20 90 0 0 {name=p3 lab=sense_b}
C {ipin.sym} 20 120 0 0 {name=p4 lab=park}
C {ipin.sym} 20 340 0 0 {name=p5 lab=vcol}
C {ipin.sym} 20 520 0 0 {name=p6 lab=sg}
C {ipin.sym} 20 780 0 0 {name=p7 lab=ncs}
C {ipin.sym} 20 180 0 0 {name=p8 lab=ib_a1}
C {opin.sym} 1240 350 0 0 {name=p9 lab=a1o}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 120 0 1 {name=MPA0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 120 0 0 {name=MPA1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 350 0 0 {name=MA1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 350 0 1 {name=MA2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 560 0 1 {name=MNA1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 560 0 0 {name=MNA2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 640 0 0 {name=MNA3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 120 0 0 {name=MPA2 l=2u w=12.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 900 420 3 0 {name=RC w=0.5u l=24u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1000 420 3 0 {name=CC model=cap_cmim w=33u l=33u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 280 1 0 {name=SWAPN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 3 0 {name=SWAPP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 1 0 {name=SWAKN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 720 1 0 {name=SWANN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 840 3 0 {name=SWANP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 1 0 {name=SWAFN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
T {SWAPN 2u/0.45u
sense: + input
to vcol} 230 260 0 1 0.2 0.2 {}
C {lab_pin.sym} 300 260 0 1 {name=l0 lab=sense}
C {lab_pin.sym} 300 320 0 1 {name=l1 lab=vss}
T {SWAPP 4u/0.4u} 230 410 0 1 0.2 0.2 {}
C {lab_pin.sym} 300 420 0 1 {name=l2 lab=sense_b}
C {lab_pin.sym} 300 360 0 1 {name=l3 lab=vdda}
T {SWAKN 2u/0.45u
park: + input to
Msens's gate} 230 460 0 1 0.2 0.2 {}
C {lab_pin.sym} 300 480 0 1 {name=l4 lab=park}
C {lab_pin.sym} 300 540 0 1 {name=l5 lab=vss}
T {SWAFN 2u/0.45u
park: A1 follows
the gate, rejoins
without a step} 230 560 0 1 0.2 0.2 {}
C {lab_pin.sym} 300 580 0 1 {name=l6 lab=park}
C {lab_pin.sym} 300 640 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 200 620 0 0 {name=l8 lab=a1o}
T {SWANN 2u/0.45u
sense: - input
to NC} 230 680 0 1 0.2 0.2 {}
C {lab_pin.sym} 300 700 0 1 {name=l9 lab=sense}
C {lab_pin.sym} 300 760 0 1 {name=l10 lab=vss}
T {SWANP 4u/0.4u} 230 850 0 1 0.2 0.2 {}
C {lab_pin.sym} 300 860 0 1 {name=l11 lab=sense_b}
C {lab_pin.sym} 300 800 0 1 {name=l12 lab=vdda}
T {MPA0 4u/2u
ib_a1 diode, 5 uA} 470 110 0 1 0.2 0.2 {}
T {MPA1 8u/2u
10 uA tail} 770 95 0 0 0.2 0.2 {}
T {MA1 20u/2u
inverting input,
common centroid
with MA2} 590 375 0 1 0.2 0.2 {}
T {MA2 20u/2u
non-inverting input} 900 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 350 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 800 350 0 0 {name=l14 lab=vdda}
T {MNA1 4u/4u
mirror load} 640 580 0 1 0.2 0.2 {}
T {MNA2 4u/4u
mirror load} 840 580 0 0 0.2 0.2 {}
T {MPA2 12.8u/2u
16 uA load, keeps the
second pole clear at
ff_hot} 1130 95 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 120 0 0 {name=l15 lab=ib_a1}
T {MNA3 8u/1u
second stage, 16 uA} 1130 650 0 0 0.2 0.2 {}
T {RC 0.5u/24u
12.5 kOhm, above 1/gm
of MNA3, so the zero
sits in the LHP} 905 330 0 0 0.2 0.2 {}
T {CC 33u x 33u
1.6 pF sets unity gain
near 3e7 rad/s, 0.4 of
the NC pole} 960 440 0 0 0.2 0.2 {}
T {A1: two-stage Miller OTA with switched inputs} 0 -80 0 0 0.4 0.4 {}
N 0 0 500 0 {}
N 0 900 680 900 {}
N 20 180 500 180 {}
N 20 340 240 340 {}
N 20 520 270 520 {}
N 20 780 240 780 {}
N 200 620 270 620 {}
N 240 300 240 340 {}
N 240 300 270 300 {}
N 240 340 240 380 {}
N 240 380 270 380 {}
N 240 740 240 780 {}
N 240 740 270 740 {}
N 240 780 240 820 {}
N 240 820 270 820 {}
N 300 300 300 320 {}
N 300 360 300 380 {}
N 300 520 300 540 {}
N 300 620 300 640 {}
N 300 740 300 760 {}
N 300 800 300 820 {}
N 330 300 360 300 {}
N 330 380 360 380 {}
N 330 520 360 520 {}
N 330 620 360 620 {}
N 330 740 360 740 {}
N 330 820 360 820 {}
N 360 240 360 300 {}
N 360 240 880 240 {}
N 360 300 360 380 {}
N 360 380 360 520 {}
N 360 620 360 740 {}
N 360 620 600 620 {}
N 360 740 360 820 {}
N 480 90 480 120 {}
N 480 90 500 90 {}
N 480 120 500 120 {}
N 500 0 500 90 {}
N 500 0 740 0 {}
N 500 150 500 180 {}
N 500 180 560 180 {}
N 540 120 560 120 {}
N 560 120 560 180 {}
N 560 120 700 120 {}
N 600 350 600 620 {}
N 600 350 640 350 {}
N 660 560 660 590 {}
N 660 560 680 560 {}
N 660 590 680 590 {}
N 680 280 680 320 {}
N 680 280 740 280 {}
N 680 380 680 480 {}
N 680 480 680 530 {}
N 680 480 740 480 {}
N 680 590 680 900 {}
N 680 900 800 900 {}
N 720 560 740 560 {}
N 740 0 740 90 {}
N 740 0 1100 0 {}
N 740 90 760 90 {}
N 740 120 760 120 {}
N 740 150 740 280 {}
N 740 280 800 280 {}
N 740 480 740 560 {}
N 740 560 760 560 {}
N 760 90 760 120 {}
N 800 280 800 320 {}
N 800 380 800 420 {}
N 800 420 800 500 {}
N 800 420 870 420 {}
N 800 500 800 530 {}
N 800 500 1020 500 {}
N 800 560 820 560 {}
N 800 590 800 900 {}
N 800 590 820 590 {}
N 800 900 1100 900 {}
N 820 560 820 590 {}
N 840 350 880 350 {}
N 880 240 880 350 {}
N 930 420 970 420 {}
N 1020 500 1020 640 {}
N 1020 640 1060 640 {}
N 1030 420 1100 420 {}
N 1100 0 1100 90 {}
N 1100 0 1240 0 {}
N 1100 90 1120 90 {}
N 1100 120 1120 120 {}
N 1100 150 1100 350 {}
N 1100 350 1100 420 {}
N 1100 350 1240 350 {}
N 1100 420 1100 610 {}
N 1100 640 1120 640 {}
N 1100 670 1100 900 {}
N 1100 670 1120 670 {}
N 1100 900 1240 900 {}
N 1120 90 1120 120 {}
N 1120 640 1120 670 {}
