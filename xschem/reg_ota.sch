v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 1300 250 0 0 {name=p0 lab=inp}
C {ipin.sym} 1820 250 0 1 {name=p1 lab=inn}
C {opin.sym} 2200 640 0 0 {name=p2 lab=out}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 250 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 250 0 1 {name=MN2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 1360 330 0 0 {name=RD1 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1760 330 0 0 {name=RD2 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 440 0 0 {name=MN3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 120 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 120 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 560 0 0 {name=MP6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 560 0 0 {name=MP7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=MN6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 700 0 0 {name=MN7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 820 0 1 {name=MN8 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 820 0 0 {name=MN9 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1140 560 0 1 {name=l0 lab=vdda}
C {lab_pin.sym} 1140 700 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 1980 560 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 1980 700 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1380 250 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 1740 250 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 1580 470 0 1 {name=l6 lab=vss}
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
matched to MP1} 1990 95 0 0 0.2 0.2 {}
T {MP7 4u/0.5u
PMOS cascode at the
output} 2040 545 0 0 0.2 0.2 {}
T {MN7 4u/0.5u
NMOS cascode at the
output} 2040 685 0 0 0.2 0.2 {}
T {MN9 4u/2u
matched to MN8} 1990 805 0 0 0.2 0.2 {}
T {MN1 10u/1u
NMOS pair at 4 uA each,
common mode 1.8 V} 1430 215 0 0 0.2 0.2 {}
T {MN2 10u/1u
matched to MN1} 1690 215 0 1 0.2 0.2 {}
T {RD1 0.5u/90u
45 kOhm sets Gm near
16 uS for the Reg
loop zero} 1375 300 0 0 0.2 0.2 {}
T {RD2 0.5u/90u
matched to RD1} 1745 300 0 1 0.2 0.2 {}
T {MN3 4u/2u
8 uA tail, half the
folding current} 1600 395 0 0 0.2 0.2 {}
T {Reg OTA, a folded cascode with a degenerated NMOS pair} 0 -90 0 0 0.4 0.4 {}
N 0 0 120 0 {lab=vdda}
N 120 0 280 0 {lab=vdda}
N 280 0 460 0 {lab=vdda}
N 460 0 680 0 {lab=vdda}
N 680 0 900 0 {lab=vdda}
N 900 0 1120 0 {lab=vdda}
N 1120 0 1960 0 {lab=vdda}
N 0 900 460 900 {lab=vss}
N 460 900 680 900 {lab=vss}
N 680 900 900 900 {lab=vss}
N 900 900 1120 900 {lab=vss}
N 1120 900 1960 900 {lab=vss}
N 120 0 120 90 {lab=vdda}
N 120 120 140 120 {lab=vdda}
N 140 90 140 120 {lab=vdda}
N 120 90 140 90 {lab=vdda}
N 60 120 80 120 {lab=en}
N 280 0 280 90 {lab=vdda}
N 260 120 280 120 {lab=vdda}
N 260 90 260 120 {lab=vdda}
N 260 90 280 90 {lab=vdda}
N 60 170 120 170 {lab=ib}
N 120 170 280 170 {lab=ib}
N 120 150 120 170 {lab=ib}
N 280 150 280 170 {lab=ib}
N 280 170 320 170 {lab=ib}
N 320 120 320 170 {lab=ib}
N 320 40 320 120 {lab=ib}
N 320 40 420 40 {lab=ib}
N 420 40 860 40 {lab=ib}
N 860 40 1080 40 {lab=ib}
N 1080 40 1920 40 {lab=ib}
N 460 0 460 90 {lab=vdda}
N 460 120 480 120 {lab=vdda}
N 480 90 480 120 {lab=vdda}
N 460 90 480 90 {lab=vdda}
N 420 40 420 120 {lab=ib}
N 460 850 460 900 {lab=vss}
N 440 820 460 820 {lab=vss}
N 440 820 440 850 {lab=vss}
N 440 850 460 850 {lab=vss}
N 460 150 460 440 {lab=nb}
N 460 440 460 770 {lab=nb}
N 460 770 460 790 {lab=nb}
N 460 770 500 770 {lab=nb}
N 500 770 500 820 {lab=nb}
N 680 0 680 90 {lab=vdda}
N 680 120 700 120 {lab=vdda}
N 700 90 700 120 {lab=vdda}
N 680 90 700 90 {lab=vdda}
N 640 170 680 170 {lab=pcb}
N 640 120 640 170 {lab=pcb}
N 680 850 680 900 {lab=vss}
N 680 820 700 820 {lab=vss}
N 700 820 700 850 {lab=vss}
N 680 850 700 850 {lab=vss}
N 500 820 640 820 {lab=nb}
N 680 150 680 170 {lab=pcb}
N 680 170 680 560 {lab=pcb}
N 680 560 680 790 {lab=pcb}
N 900 0 900 90 {lab=vdda}
N 900 120 920 120 {lab=vdda}
N 920 90 920 120 {lab=vdda}
N 900 90 920 90 {lab=vdda}
N 860 40 860 120 {lab=ib}
N 900 850 900 900 {lab=vss}
N 900 820 920 820 {lab=vss}
N 920 820 920 850 {lab=vss}
N 900 850 920 850 {lab=vss}
N 900 150 900 700 {lab=ncb}
N 900 700 900 770 {lab=ncb}
N 900 770 900 790 {lab=ncb}
N 860 770 900 770 {lab=ncb}
N 860 770 860 820 {lab=ncb}
N 1120 0 1120 90 {lab=vdda}
N 1120 120 1140 120 {lab=vdda}
N 1140 90 1140 120 {lab=vdda}
N 1120 90 1140 90 {lab=vdda}
N 1080 40 1080 120 {lab=ib}
N 1120 560 1140 560 {lab=vdda}
N 1120 700 1140 700 {lab=vss}
N 1120 850 1120 900 {lab=vss}
N 1100 820 1120 820 {lab=vss}
N 1100 820 1100 850 {lab=vss}
N 1100 850 1120 850 {lab=vss}
N 1120 150 1120 190 {lab=f1}
N 1120 190 1120 530 {lab=f1}
N 1120 590 1120 640 {lab=o1}
N 1120 640 1120 670 {lab=o1}
N 1120 730 1120 790 {lab=m1}
N 1960 0 1960 90 {lab=vdda}
N 1960 120 1980 120 {lab=vdda}
N 1980 90 1980 120 {lab=vdda}
N 1960 90 1980 90 {lab=vdda}
N 1920 40 1920 120 {lab=ib}
N 1960 560 1980 560 {lab=vdda}
N 1960 700 1980 700 {lab=vss}
N 1960 850 1960 900 {lab=vss}
N 1960 820 1980 820 {lab=vss}
N 1980 820 1980 850 {lab=vss}
N 1960 850 1980 850 {lab=vss}
N 1960 150 1960 190 {lab=f2}
N 1960 190 1960 530 {lab=f2}
N 1960 590 1960 640 {lab=out}
N 1960 640 1960 670 {lab=out}
N 1960 730 1960 790 {lab=m2}
N 1960 640 2200 640 {lab=out}
N 680 560 1040 560 {lab=pcb}
N 1040 560 1080 560 {lab=pcb}
N 1040 510 1040 560 {lab=pcb}
N 1040 510 1920 510 {lab=pcb}
N 1920 510 1920 560 {lab=pcb}
N 900 700 1060 700 {lab=ncb}
N 1060 700 1080 700 {lab=ncb}
N 1060 610 1060 700 {lab=ncb}
N 1060 610 1920 610 {lab=ncb}
N 1920 610 1920 700 {lab=ncb}
N 1120 640 1220 640 {lab=o1}
N 1220 640 1220 820 {lab=o1}
N 1160 820 1220 820 {lab=o1}
N 1220 820 1920 820 {lab=o1}
N 1360 250 1380 250 {lab=vss}
N 1300 250 1320 250 {lab=inp}
N 1740 250 1760 250 {lab=vss}
N 1800 250 1820 250 {lab=inn}
N 1360 190 1360 220 {lab=f1}
N 1120 190 1360 190 {lab=f1}
N 1760 190 1760 220 {lab=f2}
N 1760 190 1960 190 {lab=f2}
N 1360 280 1360 300 {lab=s1}
N 1760 280 1760 300 {lab=s2}
N 1360 360 1360 380 {lab=tail}
N 1360 380 1560 380 {lab=tail}
N 1560 380 1760 380 {lab=tail}
N 1760 360 1760 380 {lab=tail}
N 1560 380 1560 410 {lab=tail}
N 1560 440 1580 440 {lab=vss}
N 1580 440 1580 470 {lab=vss}
N 1560 470 1580 470 {lab=vss}
N 460 440 1520 440 {lab=nb}
