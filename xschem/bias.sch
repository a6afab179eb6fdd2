v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -260 -60 0 0 {name=p1 lab=ibias}
C {opin.sym} 740 -170 0 0 {name=p2 lab=ib_reg}
C {opin.sym} 1010 -170 0 0 {name=p3 lab=ib_a1}
C {opin.sym} 1280 -170 0 0 {name=p4 lab=ib_gm}
C {opin.sym} 1550 -170 0 0 {name=p5 lab=ib_s}
C {opin.sym} 470 -170 0 0 {name=p6 lab=ib_dac}
C {iopin.sym} -260 -250 0 1 {name=p7 lab=vdda}
C {iopin.sym} -260 320 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 1 {name=Mref l=120u w=60u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 1 {name=Mcin l=1u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 390 140 0 0 {name=Mdac l=120u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 390 0 0 0 {name=Mcdac l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 140 0 0 {name=Mreg l=37.3u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 0 0 0 {name=Mcreg l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 140 0 0 {name=Ma1 l=37.3u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 0 0 0 {name=Mca1 l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 140 0 0 {name=Mgm l=37.3u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mcgm l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1470 140 0 0 {name=Ms l=37.3u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1470 0 0 0 {name=Mcs l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 110 250 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} -140 -30 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 730 -80 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1000 -80 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1270 -80 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1540 -80 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 460 -80 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X hide_texts=true}
T {Bias: cascoded NMOS mirror of the bench current into five block currents} -300 -330 0 0 0.4 0.4 {}
T {The bench current sets every branch, so the block has no
other stable state and needs no start-up circuit.
vdda is not used inside.} -200 -265 0 0 0.25 0.25 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vss}
T {Mcin 40u/1u ng=10
Input cascode diode, ten 4u/1u
fingers. Its Vgs sets every
output's cascode so each
mirror sees Mref's Vds.} 55 -50 0 0 0.2 0.2 {}
T {Mref 60u/120u ng=10
Ten Mdac fingers take the 10
uA. 1.23 V of Vgs holds gm/Id
near 3.2, which keeps Vt
mismatch small.} 55 95 0 0 0.2 0.2 {}
T {C2 20f
Estimated wire
load of the
cascode gate
line.} -280 -30 0 0 0.2 0.2 {}
T {C1 20f
Estimated wire load of
the mirror gate line.} 125 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 410 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -50 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Mcdac 4u/1u ng=1
One cascode finger at
Mcin's density.} 440 10 0 0 0.2 0.2 {}
T {Mdac 6u/120u ng=1
One 6u/120u finger
gives 1 uA. 720 um2
and 6 um of width hold
its mismatch near
0.1 %.} 440 115 0 0 0.2 0.2 {}
T {C7 30f
Estimated wire
load of the route
to the block.} 475 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 0 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 680 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 -50 0 1 {name=l7 sig_type=std_logic lab=vss}
T {Mcreg 16u/1u ng=4
4 cascode fingers at
Mcin's density.} 710 10 0 0 0.2 0.2 {}
T {Mreg 8u/37.3u ng=4
4 compact 2u fingers
give 4 uA. L of 37.3u,
not 40u, offsets their
narrow-width loss
against Mref.} 710 115 0 0 0.2 0.2 {}
T {C3 30f
Estimated wire
load of the route
to the block.} 745 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 910 0 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 950 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -50 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Mca1 20u/1u ng=5
5 cascode fingers at
Mcin's density.} 980 10 0 0 0.2 0.2 {}
T {Ma1 10u/37.3u ng=5
5 compact fingers give
5 uA.} 980 115 0 0 0.2 0.2 {}
T {C4 30f
Estimated wire
load of the route
to the block.} 1015 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -50 0 1 {name=l13 sig_type=std_logic lab=vss}
T {Mcgm 20u/1u ng=5
5 cascode fingers at
Mcin's density.} 1250 10 0 0 0.2 0.2 {}
T {Mgm 10u/37.3u ng=5
5 compact fingers give
5 uA.} 1250 115 0 0 0.2 0.2 {}
T {C5 30f
Estimated wire
load of the route
to the block.} 1285 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1450 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1490 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -50 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Mcs 20u/1u ng=5
5 cascode fingers at
Mcin's density.} 1520 10 0 0 0.2 0.2 {}
T {Ms 10u/37.3u ng=5
5 compact fingers give
5 uA.} 1520 115 0 0 0.2 0.2 {}
T {C6 30f
Estimated wire
load of the route
to the block.} 1555 -150 0 0 0.2 0.2 {}
N -260 -60 -140 -60 {}
N -140 -60 -20 -60 {}
N -20 -60 -20 -30 {}
N -20 -60 40 -60 {}
N 40 -60 40 0 {}
N 40 0 20 0 {}
N -20 30 -20 80 {}
N -20 80 -20 110 {}
N -20 80 40 80 {}
N 40 80 40 140 {}
N 20 140 40 140 {}
N 40 140 40 220 {}
N -20 140 -40 140 {}
N -40 140 -40 170 {}
N -40 170 -20 170 {}
N -20 170 -20 320 {}
N -140 0 -140 320 {}
N 110 280 110 320 {}
N 40 220 350 220 {}
N 350 220 620 220 {}
N 620 220 890 220 {}
N 890 220 1160 220 {}
N 1160 220 1430 220 {}
N -260 320 -140 320 {}
N -140 320 -20 320 {}
N -20 320 110 320 {}
N 110 320 410 320 {}
N 410 320 680 320 {}
N 680 320 950 320 {}
N 950 320 1220 320 {}
N 1220 320 1490 320 {}
N -260 -250 -220 -250 {}
N 350 220 350 140 {}
N 350 140 370 140 {}
N 410 140 430 140 {}
N 430 140 430 170 {}
N 430 170 410 170 {}
N 410 170 410 320 {}
N 410 30 410 110 {}
N 410 -30 410 -110 {}
N 410 -110 410 -170 {}
N 410 -170 470 -170 {}
N 410 -110 460 -110 {}
N 620 220 620 140 {}
N 620 140 640 140 {}
N 680 140 700 140 {}
N 700 140 700 170 {}
N 700 170 680 170 {}
N 680 170 680 320 {}
N 680 30 680 110 {}
N 680 -30 680 -110 {}
N 680 -110 680 -170 {}
N 680 -170 740 -170 {}
N 680 -110 730 -110 {}
N 890 220 890 140 {}
N 890 140 910 140 {}
N 950 140 970 140 {}
N 970 140 970 170 {}
N 970 170 950 170 {}
N 950 170 950 320 {}
N 950 30 950 110 {}
N 950 -30 950 -110 {}
N 950 -110 950 -170 {}
N 950 -170 1010 -170 {}
N 950 -110 1000 -110 {}
N 1160 220 1160 140 {}
N 1160 140 1180 140 {}
N 1220 140 1240 140 {}
N 1240 140 1240 170 {}
N 1240 170 1220 170 {}
N 1220 170 1220 320 {}
N 1220 30 1220 110 {}
N 1220 -30 1220 -110 {}
N 1220 -110 1220 -170 {}
N 1220 -170 1280 -170 {}
N 1220 -110 1270 -110 {}
N 1430 220 1430 140 {}
N 1430 140 1450 140 {}
N 1490 140 1510 140 {}
N 1510 140 1510 170 {}
N 1510 170 1490 170 {}
N 1490 170 1490 320 {}
N 1490 30 1490 110 {}
N 1490 -30 1490 -110 {}
N 1490 -110 1490 -170 {}
N 1490 -170 1550 -170 {}
N 1490 -110 1540 -110 {}
