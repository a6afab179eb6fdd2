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
C {ipin.sym} 20 100 0 0 {name=p4 lab=ib_s}
C {iopin.sym} 540 140 0 0 {name=p5 lab=cb}
C {iopin.sym} 800 120 0 0 {name=p6 lab=nc}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 100 0 0 {name=MPS4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 330 0 0 {name=MSKR l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 140 450 0 0 {name=RDKR w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 100 0 0 {name=MPS5 l=2u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 340 0 0 {name=MKD1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 460 0 0 {name=MKD2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 480 300 0 0 {name=CB model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 460 0 0 {name=MSK l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 740 580 0 0 {name=RDK w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 340 0 1 {name=MKC l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 180 1 0 {name=SWCBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 250 0 0 {name=DCBP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 620 300 0 0 {name=CPB model=cparasitic C=20f spiceprefix=X hide_texts=true}
T {MPS4 2u/2u
2.5 uA sets
the sink's
mid-range} 170 75 0 0 0.2 0.2 {}
T {MSKR 1u/5u
sink replica} 185 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 330 0 1 {name=l0 lab=vss}
T {RDKR 0.5u/192u
matched to RDK} 155 440 0 0 0.2 0.2 {}
T {SWCBP 1u/0.45u
recentres Cb every line} 250 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 160 0 1 {name=l1 lab=cbpre}
C {lab_pin.sym} 280 220 0 1 {name=l2 lab=vss}
T {DCBP 0.5u/0.45u
dummy} 320 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 250 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l4 lab=cbpre_b}
T {CB 51.6u x 51.6u
4 pF, kT/C times
sink gm stays near
0.1 nA} 500 290 0 0 0.2 0.2 {}
T {CPB 20f
estimated
wire load} 630 335 0 0 0.2 0.2 {}
T {MSK 1u/5u
long device in
strong inversion
keeps gm low} 785 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 460 0 1 {name=l5 lab=vss}
T {RDK 0.5u/192u
100 kOhm degeneration,
gm near 5 uS over 0.5
to 4.5 uA} 755 570 0 0 0.2 0.2 {}
T {MKC 4u/1u
cascode isolates
the sink from NC} 790 275 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 340 0 0 {name=l6 lab=vss}
T {MPS5 0.8u/2u
1 uA for the
sink cascode
bias} 990 75 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 100 0 0 {name=l7 lab=ib_s}
T {MKD1 1u/10u
two weak diodes
put the cascode
gate near 2.1 V} 1005 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 340 0 1 {name=l8 lab=vss}
T {MKD2 1u/10u
second diode} 990 470 0 0 0.2 0.2 {}
T {Sink: Cb, the balancing sink, its cascode and the mid-range replica} 0 -80 0 0 0.4 0.4 {}
N 0 0 140 0 {}
N 0 700 140 700 {}
N 20 100 100 100 {}
N 80 260 80 330 {}
N 80 260 140 260 {}
N 80 330 100 330 {}
N 140 0 140 70 {}
N 140 0 960 0 {}
N 140 70 160 70 {}
N 140 100 160 100 {}
N 140 130 140 200 {}
N 140 200 140 260 {}
N 140 200 250 200 {}
N 140 260 140 300 {}
N 140 360 140 420 {}
N 140 480 140 700 {}
N 140 700 480 700 {}
N 160 70 160 100 {}
N 280 200 280 220 {}
N 310 200 360 200 {}
N 360 200 360 220 {}
N 360 200 420 200 {}
N 360 280 420 280 {}
N 420 200 420 280 {}
N 420 200 480 200 {}
N 480 200 480 270 {}
N 480 200 540 200 {}
N 480 330 480 700 {}
N 480 700 620 700 {}
N 540 140 540 200 {}
N 540 200 620 200 {}
N 620 200 620 270 {}
N 620 200 680 200 {}
N 620 330 620 700 {}
N 620 700 740 700 {}
N 680 200 680 460 {}
N 680 460 700 460 {}
N 740 120 740 310 {}
N 740 120 800 120 {}
N 740 370 740 430 {}
N 740 490 740 550 {}
N 740 610 740 700 {}
N 740 700 960 700 {}
N 780 340 900 340 {}
N 900 250 900 340 {}
N 900 250 960 250 {}
N 900 340 920 340 {}
N 900 400 900 460 {}
N 900 400 960 400 {}
N 900 460 920 460 {}
N 960 0 960 70 {}
N 960 0 1120 0 {}
N 960 70 980 70 {}
N 960 100 980 100 {}
N 960 130 960 250 {}
N 960 250 960 310 {}
N 960 370 960 400 {}
N 960 400 960 430 {}
N 960 460 980 460 {}
N 960 490 960 700 {}
N 960 490 980 490 {}
N 960 700 1120 700 {}
N 980 70 980 100 {}
N 980 460 980 490 {}
