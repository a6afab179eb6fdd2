v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdda}
C {iopin.sym} 0 820 0 1 {name=p1 lab=vss}
C {ipin.sym} 20 700 0 0 {name=p2 lab=gm_c_b}
C {ipin.sym} 20 730 0 0 {name=p3 lab=gm_m_b}
C {ipin.sym} 240 480 0 0 {name=p4 lab=gmin}
C {ipin.sym} 800 480 0 1 {name=p5 lab=rf}
C {opin.sym} 1260 330 0 0 {name=p6 lab=gmo}
C {ipin.sym} 2040 180 0 1 {name=p7 lab=ib_gm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 120 0 1 {name=MPG0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=MPG1 l=2u w=6.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 120 0 1 {name=MPG2 l=2u w=6.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 480 0 0 {name=MG1 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 480 0 1 {name=MG2 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 220 3 0 {name=RGA w=0.5u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 490 220 3 0 {name=RGM w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 600 220 3 0 {name=RGB w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 390 1 1 {name=SWGC l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 570 300 1 1 {name=SWGM l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 120 0 0 {name=MPG3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 660 0 0 {name=MNG0 l=4u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 660 0 1 {name=MNG1 l=4u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 660 0 0 {name=MNG2 l=4u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 120 0 0 {name=MPG4 l=2u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 420 0 0 {name=MNG5 l=3.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 420 0 1 {name=MNG3 l=4u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 420 0 0 {name=MNG4 l=4u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 660 0 0 {name=MNG6 l=4u w=12.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 240 0 0 {name=MPG9 l=4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 120 0 1 {name=MPG5 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 120 0 0 {name=MPG6 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 240 0 1 {name=MPG7 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 240 0 0 {name=MPG8 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
T {MPG1 6.4u/2u
8 uA half
tail} 230 160 0 1 0.2 0.2 {}
C {lab_pin.sym} 280 120 0 0 {name=l0 lab=ib_gm}
T {MPG2 6.4u/2u
8 uA half
tail} 790 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 120 0 1 {name=l1 lab=ib_gm}
T {RGA 0.5u/11.5u
6 kOhm,
coarse level
near 60 uS} 335 150 0 0 0.2 0.2 {}
T {RGM 0.5u/14u
7.3 kOhm
more, mid
level near 45
uS} 445 150 0 0 0.2 0.2 {}
T {RGB 0.5u/77u
40 kOhm more,
fine level
near 20 uS} 555 150 0 0 0.2 0.2 {}
T {SWGM 4u/0.4u
mid level} 625 285 0 0 0.2 0.2 {}
C {lab_pin.sym} 570 320 0 1 {name=l2 lab=gm_m_b}
C {lab_pin.sym} 570 260 0 1 {name=l3 lab=vdda}
T {SWGC 4u/0.4u
coarse level, PMOS
because the nodes
sit near 2.2 V} 550 395 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 410 0 1 {name=l4 lab=gm_c_b}
C {lab_pin.sym} 460 350 0 1 {name=l5 lab=vdda}
T {MG1 40u/1u
weak
inversion, gm
near 130 uS at
8 uA} 255 520 0 1 0.2 0.2 {}
T {MG2 40u/1u
reference
side on Cst1} 760 505 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 480 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 700 480 0 0 {name=l7 lab=vdda}
T {MPG5 8u/4u
output
mirror} 930 95 0 1 0.2 0.2 {}
T {MPG7 16u/4u
PMOS cascode} 895 225 0 1 0.2 0.2 {}
T {MNG3 32u/4u
NMOS cascode} 895 395 0 1 0.2 0.2 {}
T {MNG1 64u/4u
10 uA folding
sink, long for
output resistance} 930 705 0 1 0.2 0.2 {}
T {MPG6 8u/4u
output
mirror} 1200 125 0 0 0.2 0.2 {}
T {MPG8 16u/4u
PMOS cascode
at the
output} 1190 265 0 0 0.2 0.2 {}
T {MNG4 32u/4u
NMOS cascode
at the
output} 1190 435 0 0 0.2 0.2 {}
T {MNG2 64u/4u
matched to
MNG1} 1190 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 240 0 0 {name=l8 lab=vdda}
C {lab_pin.sym} 960 420 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 1160 240 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 1160 420 0 1 {name=l11 lab=vss}
T {MPG9 1.6u/4u
PMOS cascode gate,
high enough for a
1.9 V data line at
vdda 3.0 V} 1450 230 0 0 0.2 0.2 {}
T {MNG6 12.8u/4u
2 uA for the
PMOS cascode
bias} 1450 650 0 0 0.2 0.2 {}
T {MPG4 1.6u/2u
2 uA for the
NMOS cascode
bias} 1610 95 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 120 0 0 {name=l12 lab=ib_gm}
T {MNG5 1u/3.5u
NMOS cascode
gate} 1610 410 0 0 0.2 0.2 {}
T {MPG3 4u/2u
5 uA into the
folding diode} 1830 95 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 120 0 0 {name=l13 lab=ib_gm}
T {MNG0 32u/4u
folding
reference} 1830 650 0 0 0.2 0.2 {}
T {MPG0 4u/2u
ib_gm diode,
5 uA} 1890 195 0 1 0.2 0.2 {}
T {Gm: folded cascode with three degeneration levels} 0 -80 0 0 0.4 0.4 {}
N 0 0 320 0 {}
N 0 820 960 820 {}
N 240 480 280 480 {}
N 320 0 320 90 {}
N 320 0 700 0 {}
N 320 90 340 90 {}
N 320 120 340 120 {}
N 320 150 320 220 {}
N 320 220 320 450 {}
N 320 220 350 220 {}
N 320 510 320 600 {}
N 320 600 960 600 {}
N 340 90 340 120 {}
N 410 220 430 220 {}
N 430 220 430 370 {}
N 430 220 460 220 {}
N 460 350 460 370 {}
N 490 370 700 370 {}
N 520 220 540 220 {}
N 540 220 540 280 {}
N 540 220 570 220 {}
N 570 260 570 280 {}
N 600 280 700 280 {}
N 630 220 700 220 {}
N 680 90 680 120 {}
N 680 90 700 90 {}
N 680 120 700 120 {}
N 700 0 700 90 {}
N 700 0 960 0 {}
N 700 150 700 220 {}
N 700 220 700 280 {}
N 700 280 700 370 {}
N 700 370 700 450 {}
N 700 510 700 540 {}
N 700 540 1160 540 {}
N 740 480 800 480 {}
N 940 90 940 120 {}
N 940 90 960 90 {}
N 940 120 960 120 {}
N 940 660 940 690 {}
N 940 660 960 660 {}
N 940 690 960 690 {}
N 960 0 960 90 {}
N 960 0 1160 0 {}
N 960 150 960 210 {}
N 960 270 960 330 {}
N 960 330 960 390 {}
N 960 330 1040 330 {}
N 960 450 960 600 {}
N 960 600 960 630 {}
N 960 690 960 820 {}
N 960 820 1160 820 {}
N 1000 120 1040 120 {}
N 1000 240 1080 240 {}
N 1000 420 1080 420 {}
N 1000 660 1060 660 {}
N 1040 120 1040 330 {}
N 1040 120 1120 120 {}
N 1060 660 1060 760 {}
N 1060 660 1120 660 {}
N 1060 760 1360 760 {}
N 1080 180 1080 240 {}
N 1080 180 1340 180 {}
N 1080 240 1120 240 {}
N 1080 360 1080 420 {}
N 1080 360 1520 360 {}
N 1080 420 1120 420 {}
N 1160 0 1160 90 {}
N 1160 0 1420 0 {}
N 1160 90 1180 90 {}
N 1160 120 1180 120 {}
N 1160 150 1160 210 {}
N 1160 270 1160 330 {}
N 1160 330 1160 390 {}
N 1160 330 1260 330 {}
N 1160 450 1160 540 {}
N 1160 540 1160 630 {}
N 1160 660 1180 660 {}
N 1160 690 1160 820 {}
N 1160 690 1180 690 {}
N 1160 820 1420 820 {}
N 1180 90 1180 120 {}
N 1180 660 1180 690 {}
N 1340 180 1340 240 {}
N 1340 240 1360 240 {}
N 1360 240 1360 300 {}
N 1360 240 1380 240 {}
N 1360 300 1420 300 {}
N 1360 660 1360 760 {}
N 1360 660 1380 660 {}
N 1360 760 1740 760 {}
N 1420 0 1420 210 {}
N 1420 0 1580 0 {}
N 1420 210 1440 210 {}
N 1420 240 1440 240 {}
N 1420 270 1420 300 {}
N 1420 300 1420 630 {}
N 1420 660 1440 660 {}
N 1420 690 1420 820 {}
N 1420 690 1440 690 {}
N 1420 820 1580 820 {}
N 1440 210 1440 240 {}
N 1440 660 1440 690 {}
N 1520 360 1520 420 {}
N 1520 360 1580 360 {}
N 1520 420 1540 420 {}
N 1580 0 1580 90 {}
N 1580 0 1800 0 {}
N 1580 90 1600 90 {}
N 1580 120 1600 120 {}
N 1580 150 1580 360 {}
N 1580 360 1580 390 {}
N 1580 420 1600 420 {}
N 1580 450 1580 820 {}
N 1580 450 1600 450 {}
N 1580 820 1800 820 {}
N 1600 90 1600 120 {}
N 1600 420 1600 450 {}
N 1740 600 1740 660 {}
N 1740 600 1800 600 {}
N 1740 660 1740 760 {}
N 1740 660 1760 660 {}
N 1800 0 1800 90 {}
N 1800 0 1920 0 {}
N 1800 90 1820 90 {}
N 1800 120 1820 120 {}
N 1800 150 1800 600 {}
N 1800 600 1800 630 {}
N 1800 660 1820 660 {}
N 1800 690 1800 820 {}
N 1800 690 1820 690 {}
N 1800 820 2040 820 {}
N 1820 90 1820 120 {}
N 1820 660 1820 690 {}
N 1900 90 1900 120 {}
N 1900 90 1920 90 {}
N 1900 120 1920 120 {}
N 1920 0 1920 90 {}
N 1920 0 2040 0 {}
N 1920 150 1920 180 {}
N 1920 180 1980 180 {}
N 1960 120 1980 120 {}
N 1980 120 1980 180 {}
N 1980 180 2040 180 {}
