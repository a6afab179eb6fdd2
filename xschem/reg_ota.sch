v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 1220 250 0 0 {name=p0 lab=inp}
C {ipin.sym} 1740 250 0 1 {name=p1 lab=inn}
C {opin.sym} 2080 640 0 0 {name=p2 lab=out}
C {ipin.sym} 60 120 0 0 {name=p3 lab=en}
C {ipin.sym} 60 170 0 0 {name=p4 lab=ib}
C {iopin.sym} 0 0 0 1 {name=p5 lab=vdda}
C {iopin.sym} 0 900 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 1 {name=MP0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 120 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 120 0 0 {name=MP3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 820 0 1 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 120 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 820 0 0 {name=MN4 l=4u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 820 0 0 {name=MN5 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 120 0 0 {name=MP5 l=5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 250 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 250 0 1 {name=MN2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 1280 330 0 0 {name=RD1 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1680 330 0 0 {name=RD2 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 440 0 0 {name=MN3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 120 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 120 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 560 0 0 {name=MP6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 560 0 0 {name=MP7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=MN6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 700 0 0 {name=MN7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 820 0 1 {name=MN8 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 820 0 0 {name=MN9 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1140 560 0 1 {name=l0 lab=vdda}
C {lab_pin.sym} 1140 700 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 1880 560 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 1880 700 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1300 250 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 1660 250 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 1500 470 0 1 {name=l6 lab=vss}
T {MEN 1u/0.45u
en low pulls ib to
vdda and starves
the amplifier} 60 195 0 0 0.2 0.2 {}
T {MP0 4u/2u
ib diode, 4 uA sets
every branch} 240 195 0 0 0.2 0.2 {}
T {MP3 8u/2u
8 uA into the tail
diode} 490 95 0 0 0.2 0.2 {}
T {MN0 4u/2u
tail reference diode} 430 805 0 1 0.2 0.2 {}
T {MP5 0.6u/5u
weak diode sets the
PMOS cascode gate} 710 95 0 0 0.2 0.2 {}
T {MN5 1u/2u
2 uA for the PMOS
cascode bias} 710 805 0 0 0.2 0.2 {}
T {MP4 2u/2u
2 uA for the NMOS
cascode bias} 930 95 0 0 0.2 0.2 {}
T {MN4 0.6u/4u
weak diode puts the
NMOS cascode gate one
overdrive above the
mirror} 930 805 0 0 0.2 0.2 {}
T {MP1 8u/2u
8 uA folding source} 1150 95 0 0 0.2 0.2 {}
T {MP6 4u/0.5u
PMOS cascode} 1200 545 0 0 0.2 0.2 {}
T {MN6 4u/0.5u
NMOS cascode of
the mirror} 1235 685 0 0 0.2 0.2 {}
T {MN8 4u/2u
wide-swing mirror, 4 uA} 1235 835 0 0 0.2 0.2 {}
T {MP2 8u/2u
matched to MP1} 1890 95 0 0 0.2 0.2 {}
T {MP7 4u/0.5u
PMOS cascode at the
output} 1940 545 0 0 0.2 0.2 {}
T {MN7 4u/0.5u
NMOS cascode at the
output} 1940 685 0 0 0.2 0.2 {}
T {MN9 4u/2u
matched to MN8} 1890 805 0 0 0.2 0.2 {}
T {MN1 10u/1u
NMOS pair at 4 uA each,
common mode 1.8 V} 1350 215 0 0 0.2 0.2 {}
T {MN2 10u/1u
matched to MN1} 1610 215 0 1 0.2 0.2 {}
T {RD1 0.5u/90u
45 kOhm sets Gm near
16 uS for the Reg
loop zero} 1295 300 0 0 0.2 0.2 {}
T {RD2 0.5u/90u
matched to RD1} 1665 300 0 1 0.2 0.2 {}
T {MN3 4u/2u
8 uA tail, half the
folding current} 1520 395 0 0 0.2 0.2 {}
T {Reg OTA, a folded cascode with a degenerated NMOS pair} 0 -90 0 0 0.4 0.4 {}
N 0 0 120 0 {}
N 120 0 280 0 {}
N 280 0 460 0 {}
N 460 0 680 0 {}
N 680 0 900 0 {}
N 900 0 1120 0 {}
N 1120 0 1860 0 {}
N 0 900 460 900 {}
N 460 900 680 900 {}
N 680 900 900 900 {}
N 900 900 1120 900 {}
N 1120 900 1860 900 {}
N 120 0 120 90 {}
N 120 120 140 120 {}
N 140 90 140 120 {}
N 120 90 140 90 {}
N 60 120 80 120 {}
N 280 0 280 90 {}
N 260 120 280 120 {}
N 260 90 260 120 {}
N 260 90 280 90 {}
N 60 170 120 170 {}
N 120 170 280 170 {}
N 120 150 120 170 {}
N 280 150 280 170 {}
N 280 170 320 170 {}
N 320 120 320 170 {}
N 320 40 320 120 {}
N 320 40 420 40 {}
N 420 40 860 40 {}
N 860 40 1080 40 {}
N 1080 40 1820 40 {}
N 460 0 460 90 {}
N 460 120 480 120 {}
N 480 90 480 120 {}
N 460 90 480 90 {}
N 420 40 420 120 {}
N 460 850 460 900 {}
N 440 820 460 820 {}
N 440 820 440 850 {}
N 440 850 460 850 {}
N 460 150 460 440 {}
N 460 440 460 770 {}
N 460 770 460 790 {}
N 460 770 500 770 {}
N 500 770 500 820 {}
N 680 0 680 90 {}
N 680 120 700 120 {}
N 700 90 700 120 {}
N 680 90 700 90 {}
N 640 170 680 170 {}
N 640 120 640 170 {}
N 680 850 680 900 {}
N 680 820 700 820 {}
N 700 820 700 850 {}
N 680 850 700 850 {}
N 500 820 640 820 {}
N 680 150 680 170 {}
N 680 170 680 560 {}
N 680 560 680 790 {}
N 900 0 900 90 {}
N 900 120 920 120 {}
N 920 90 920 120 {}
N 900 90 920 90 {}
N 860 40 860 120 {}
N 900 850 900 900 {}
N 900 820 920 820 {}
N 920 820 920 850 {}
N 900 850 920 850 {}
N 900 150 900 700 {}
N 900 700 900 770 {}
N 900 770 900 790 {}
N 860 770 900 770 {}
N 860 770 860 820 {}
N 1120 0 1120 90 {}
N 1120 120 1140 120 {}
N 1140 90 1140 120 {}
N 1120 90 1140 90 {}
N 1080 40 1080 120 {}
N 1120 560 1140 560 {}
N 1120 700 1140 700 {}
N 1120 850 1120 900 {}
N 1100 820 1120 820 {}
N 1100 820 1100 850 {}
N 1100 850 1120 850 {}
N 1120 150 1120 190 {}
N 1120 190 1120 530 {}
N 1120 590 1120 640 {}
N 1120 640 1120 670 {}
N 1120 730 1120 790 {}
N 1860 0 1860 90 {}
N 1860 120 1880 120 {}
N 1880 90 1880 120 {}
N 1860 90 1880 90 {}
N 1820 40 1820 120 {}
N 1860 560 1880 560 {}
N 1860 700 1880 700 {}
N 1860 850 1860 900 {}
N 1860 820 1880 820 {}
N 1880 820 1880 850 {}
N 1860 850 1880 850 {}
N 1860 150 1860 190 {}
N 1860 190 1860 530 {}
N 1860 590 1860 640 {}
N 1860 640 1860 670 {}
N 1860 730 1860 790 {}
N 1860 640 2080 640 {}
N 680 560 1040 560 {}
N 1040 560 1080 560 {}
N 1040 510 1040 560 {}
N 1040 510 1820 510 {}
N 1820 510 1820 560 {}
N 900 700 1060 700 {}
N 1060 700 1080 700 {}
N 1060 610 1060 700 {}
N 1060 610 1820 610 {}
N 1820 610 1820 700 {}
N 1120 640 1220 640 {}
N 1220 640 1220 820 {}
N 1160 820 1220 820 {}
N 1220 820 1820 820 {}
N 1280 250 1300 250 {}
N 1220 250 1240 250 {}
N 1660 250 1680 250 {}
N 1720 250 1740 250 {}
N 1280 190 1280 220 {}
N 1120 190 1280 190 {}
N 1680 190 1680 220 {}
N 1680 190 1860 190 {}
N 1280 280 1280 300 {}
N 1680 280 1680 300 {}
N 1280 360 1280 380 {}
N 1280 380 1480 380 {}
N 1480 380 1680 380 {}
N 1680 360 1680 380 {}
N 1480 380 1480 410 {}
N 1480 440 1500 440 {}
N 1500 440 1500 470 {}
N 1480 470 1500 470 {}
N 460 440 1440 440 {}
