v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -260 -60 0 0 {name=p1 lab=ibias}
C {opin.sym} 860 -170 0 0 {name=p2 lab=ib_reg}
C {opin.sym} 1200 -170 0 0 {name=p3 lab=ib_a1}
C {opin.sym} 1540 -170 0 0 {name=p4 lab=ib_gm}
C {opin.sym} 1880 -170 0 0 {name=p5 lab=ib_s}
C {opin.sym} 520 -170 0 0 {name=p6 lab=ib_dac}
C {iopin.sym} -260 -260 0 1 {name=p7 lab=vdda}
C {iopin.sym} -260 320 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 1 {name=Mref l=120u w=60u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 1 {name=Mcin l=1u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 140 0 0 {name=Mdac l=120u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=Mcdac l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 140 0 0 {name=Mreg l=37.3u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=Mcreg l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 140 0 0 {name=Ma1 l=37.3u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=Mca1 l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 140 0 0 {name=Mgm l=37.3u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=Mcgm l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 140 0 0 {name=Ms l=37.3u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=Mcs l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 110 250 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} -140 -30 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 850 -80 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1190 -80 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1530 -80 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1870 -80 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 510 -80 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X hide_texts=true}
T {Bias: cascoded NMOS mirror of the bench current into five block currents} -300 -360 0 0 0.4 0.4 {}
T {The bench current sets every branch, so the block has no
other stable state and needs no start-up circuit.
vdda is not used inside.} -200 -275 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 420 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 510 -50 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Mcdac 4u/1u ng=1
One cascode finger at
Mcin's density.} 490 10 0 0 0.2 0.2 {}
T {Mdac 6u/120u ng=1
One 6u/120u finger gives 1
uA. 720 um2 and 6 um of
width hold its mismatch
near 0.1 %.} 490 115 0 0 0.2 0.2 {}
T {C7 30f
Estimated wire load of
the route to the
block.} 525 -105 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 0 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 -50 0 1 {name=l7 sig_type=std_logic lab=vss}
T {Mcreg 16u/1u ng=4
4 cascode fingers at
Mcin's density.} 830 10 0 0 0.2 0.2 {}
T {Mreg 8u/37.3u ng=4
4 compact 2u fingers give
4 uA. L of 37.3u, not 40u,
offsets their narrow-width
loss against Mref.} 830 115 0 0 0.2 0.2 {}
T {C3 30f
Estimated wire load of
the route to the
block.} 865 -105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 0 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1140 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 -50 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Mca1 20u/1u ng=5
5 cascode fingers at
Mcin's density.} 1170 10 0 0 0.2 0.2 {}
T {Ma1 10u/37.3u ng=5
5 compact fingers give 5
uA.} 1170 115 0 0 0.2 0.2 {}
T {C4 30f
Estimated wire load of
the route to the
block.} 1205 -105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 0 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 -50 0 1 {name=l13 sig_type=std_logic lab=vss}
T {Mcgm 20u/1u ng=5
5 cascode fingers at
Mcin's density.} 1510 10 0 0 0.2 0.2 {}
T {Mgm 10u/37.3u ng=5
5 compact fingers give 5
uA.} 1510 115 0 0 0.2 0.2 {}
T {C5 30f
Estimated wire load of
the route to the
block.} 1545 -105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 -50 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Mcs 20u/1u ng=5
5 cascode fingers at
Mcin's density.} 1850 10 0 0 0.2 0.2 {}
T {Ms 10u/37.3u ng=5
5 compact fingers give 5
uA.} 1850 115 0 0 0.2 0.2 {}
T {C6 30f
Estimated wire load of
the route to the
block.} 1885 -105 0 0 0.2 0.2 {}
N -260 -60 -140 -60 {lab=ibias}
N -140 -60 -20 -60 {lab=ibias}
N -20 -60 -20 -30 {lab=ibias}
N -20 -60 40 -60 {lab=ibias}
N 40 -60 40 0 {lab=ibias}
N 40 0 20 0 {lab=ibias}
N -20 30 -20 80 {lab=ng}
N -20 80 -20 110 {lab=ng}
N -20 80 40 80 {lab=ng}
N 40 80 40 140 {lab=ng}
N 20 140 40 140 {lab=ng}
N 40 140 40 220 {lab=ng}
N -20 140 -40 140 {lab=vss}
N -40 140 -40 170 {lab=vss}
N -40 170 -20 170 {lab=vss}
N -20 170 -20 320 {lab=vss}
N -140 0 -140 320 {lab=vss}
N 110 280 110 320 {lab=vss}
N 40 220 400 220 {lab=ng}
N 400 220 740 220 {lab=ng}
N 740 220 1080 220 {lab=ng}
N 1080 220 1420 220 {lab=ng}
N 1420 220 1760 220 {lab=ng}
N -260 320 -140 320 {lab=vss}
N -140 320 -20 320 {lab=vss}
N -20 320 110 320 {lab=vss}
N 110 320 460 320 {lab=vss}
N 460 320 800 320 {lab=vss}
N 800 320 1140 320 {lab=vss}
N 1140 320 1480 320 {lab=vss}
N 1480 320 1820 320 {lab=vss}
N -260 -260 -220 -260 {lab=vdda}
N 400 220 400 140 {lab=ng}
N 400 140 420 140 {lab=ng}
N 460 140 480 140 {lab=vss}
N 480 140 480 170 {lab=vss}
N 480 170 460 170 {lab=vss}
N 460 170 460 320 {lab=vss}
N 460 30 460 110 {lab=x_dac}
N 460 -30 460 -110 {lab=ib_dac}
N 460 -110 460 -170 {lab=ib_dac}
N 460 -170 520 -170 {lab=ib_dac}
N 460 -110 510 -110 {lab=ib_dac}
N 740 220 740 140 {lab=ng}
N 740 140 760 140 {lab=ng}
N 800 140 820 140 {lab=vss}
N 820 140 820 170 {lab=vss}
N 820 170 800 170 {lab=vss}
N 800 170 800 320 {lab=vss}
N 800 30 800 110 {lab=x_reg}
N 800 -30 800 -110 {lab=ib_reg}
N 800 -110 800 -170 {lab=ib_reg}
N 800 -170 860 -170 {lab=ib_reg}
N 800 -110 850 -110 {lab=ib_reg}
N 1080 220 1080 140 {lab=ng}
N 1080 140 1100 140 {lab=ng}
N 1140 140 1160 140 {lab=vss}
N 1160 140 1160 170 {lab=vss}
N 1160 170 1140 170 {lab=vss}
N 1140 170 1140 320 {lab=vss}
N 1140 30 1140 110 {lab=x_a1}
N 1140 -30 1140 -110 {lab=ib_a1}
N 1140 -110 1140 -170 {lab=ib_a1}
N 1140 -170 1200 -170 {lab=ib_a1}
N 1140 -110 1190 -110 {lab=ib_a1}
N 1420 220 1420 140 {lab=ng}
N 1420 140 1440 140 {lab=ng}
N 1480 140 1500 140 {lab=vss}
N 1500 140 1500 170 {lab=vss}
N 1500 170 1480 170 {lab=vss}
N 1480 170 1480 320 {lab=vss}
N 1480 30 1480 110 {lab=x_gm}
N 1480 -30 1480 -110 {lab=ib_gm}
N 1480 -110 1480 -170 {lab=ib_gm}
N 1480 -170 1540 -170 {lab=ib_gm}
N 1480 -110 1530 -110 {lab=ib_gm}
N 1760 220 1760 140 {lab=ng}
N 1760 140 1780 140 {lab=ng}
N 1820 140 1840 140 {lab=vss}
N 1840 140 1840 170 {lab=vss}
N 1840 170 1820 170 {lab=vss}
N 1820 170 1820 320 {lab=vss}
N 1820 30 1820 110 {lab=x_s}
N 1820 -30 1820 -110 {lab=ib_s}
N 1820 -110 1820 -170 {lab=ib_s}
N 1820 -170 1880 -170 {lab=ib_s}
N 1820 -110 1870 -110 {lab=ib_s}
