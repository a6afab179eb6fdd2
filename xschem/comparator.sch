v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -660 240 0 0 {name=p1 lab=inp}
C {ipin.sym} -660 160 0 0 {name=p2 lab=vpre}
C {opin.sym} 1850 -100 0 0 {name=p3 lab=out}
C {ipin.sym} -1000 -500 0 0 {name=p4 lab=en}
C {ipin.sym} -660 -160 0 0 {name=p5 lab=ib}
C {iopin.sym} -1000 -600 0 1 {name=p6 lab=vdda}
C {iopin.sym} 1850 -540 0 0 {name=p7 lab=vddl}
C {iopin.sym} -1000 600 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -500 0 0 {name=Mbias_off l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -300 0 0 {name=Men_p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -140 0 0 {name=Men_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -500 0 0 {name=Mbias l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -300 0 0 {name=Mib l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=Mref l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -180 -120 0 0 {name=R1 w=0.5u l=95u model=rppd body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/rppd.sym} -180 60 0 0 {name=R2 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 60 0 1 {name=Mhys l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=Mtail l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 480 0 1 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 260 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 480 0 0 {name=Mc_off l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=Mi1_p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 480 0 0 {name=Mi1_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -460 0 0 {name=Mi2_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 480 0 0 {name=Mi2_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1620 -100 0 0 {name=x1 VDD=vddl VSS=vss prefix=sg13g2_}
N -1000 -600 -780 -600 {}
N -780 -600 -760 -600 {}
N -760 -600 -620 -600 {}
N -620 -600 -480 -600 {}
N -480 -600 -460 -600 {}
N -460 -600 -180 -600 {}
N -180 -600 -160 -600 {}
N -160 -600 420 -600 {}
N 420 -600 440 -600 {}
N 440 -600 820 -600 {}
N 820 -600 840 -600 {}
N 840 -600 1120 -600 {}
N 1120 -600 1140 -600 {}
N 1140 -600 1200 -600 {}
N -1000 600 -780 600 {}
N -780 600 -40 600 {}
N -40 600 140 600 {}
N 140 600 160 600 {}
N 160 600 300 600 {}
N 300 600 320 600 {}
N 320 600 540 600 {}
N 540 600 560 600 {}
N 560 600 820 600 {}
N 820 600 840 600 {}
N 840 600 900 600 {}
N 900 600 1120 600 {}
N 1120 600 1140 600 {}
N 1140 600 1420 600 {}
N 1420 600 1440 600 {}
N 1440 600 1460 600 {}
N -780 -600 -780 -530 {}
N -780 -500 -760 -500 {}
N -760 -600 -760 -500 {}
N -1000 -500 -840 -500 {}
N -840 -500 -820 -500 {}
N -840 -500 -840 -300 {}
N -840 -300 -840 -140 {}
N -840 -140 -820 -140 {}
N -840 -300 -820 -300 {}
N -780 -380 -780 -330 {}
N -780 -380 -620 -380 {}
N -620 -600 -620 -380 {}
N -780 -300 -760 -300 {}
N -760 -330 -760 -300 {}
N -780 -330 -760 -330 {}
N -780 -140 -760 -140 {}
N -760 -140 -760 -110 {}
N -780 -110 -760 -110 {}
N -780 -110 -780 600 {}
N -780 -270 -780 -220 {}
N -780 -220 -780 -170 {}
N -780 -470 -780 -420 {}
N -780 -420 -520 -420 {}
N -520 -420 -480 -420 {}
N -480 -420 -220 -420 {}
N -220 -420 380 -420 {}
N 380 -420 780 -420 {}
N -480 -600 -480 -530 {}
N -480 -500 -460 -500 {}
N -460 -600 -460 -500 {}
N -520 -500 -520 -420 {}
N -480 -470 -480 -420 {}
N -480 -420 -480 -330 {}
N -480 -300 -460 -300 {}
N -460 -330 -460 -300 {}
N -480 -330 -460 -330 {}
N -780 -220 -720 -220 {}
N -720 -220 -540 -220 {}
N -540 -300 -540 -220 {}
N -540 -300 -520 -300 {}
N -480 -270 -480 -160 {}
N -660 -160 -480 -160 {}
N -180 -600 -180 -530 {}
N -180 -500 -160 -500 {}
N -160 -600 -160 -500 {}
N -220 -500 -220 -420 {}
N -180 -470 -180 -300 {}
N -180 -300 -180 -150 {}
N -180 -90 -180 0 {}
N -180 0 -180 30 {}
N -180 90 -180 160 {}
N -660 160 -180 160 {}
N -180 160 0 160 {}
N -180 0 0 0 {}
N 0 0 0 30 {}
N 0 90 0 160 {}
N -40 60 0 60 {}
N -40 60 -40 600 {}
N 420 -600 420 -530 {}
N 420 -500 440 -500 {}
N 440 -600 440 -500 {}
N 380 -500 380 -420 {}
N 420 -470 420 -360 {}
N 320 -360 320 -330 {}
N 320 -360 340 -360 {}
N 340 -360 420 -360 {}
N 420 -360 540 -360 {}
N 540 -360 560 -360 {}
N 540 -360 540 -330 {}
N 320 -300 340 -300 {}
N 340 -360 340 -300 {}
N 540 -300 560 -300 {}
N 560 -360 560 -300 {}
N -180 -300 280 -300 {}
N -660 240 460 240 {}
N 460 -300 460 240 {}
N 460 -300 500 -300 {}
N 320 510 320 600 {}
N 300 480 320 480 {}
N 300 480 300 600 {}
N 540 510 540 600 {}
N 540 480 560 480 {}
N 560 480 560 600 {}
N 320 -270 320 420 {}
N 320 420 320 450 {}
N 360 480 400 480 {}
N 400 480 500 480 {}
N 400 420 400 480 {}
N 320 420 400 420 {}
N 540 -270 540 430 {}
N 540 430 540 450 {}
N 820 -600 820 -530 {}
N 820 -500 840 -500 {}
N 840 -600 840 -500 {}
N 780 -500 780 -420 {}
N 820 510 820 600 {}
N 820 480 840 480 {}
N 840 480 840 600 {}
N 540 430 740 430 {}
N 740 430 740 480 {}
N 740 480 780 480 {}
N 820 -470 820 -100 {}
N 820 -100 820 200 {}
N 820 200 820 320 {}
N 820 320 820 450 {}
N 900 200 900 230 {}
N 820 200 900 200 {}
N 900 290 900 600 {}
N 80 320 140 320 {}
N 140 320 820 320 {}
N 80 60 80 320 {}
N 40 60 80 60 {}
N 140 510 140 600 {}
N 140 480 160 480 {}
N 160 480 160 600 {}
N 140 320 140 450 {}
N -720 480 100 480 {}
N -720 -220 -720 480 {}
N 1120 -600 1120 -530 {}
N 1120 -500 1140 -500 {}
N 1140 -600 1140 -500 {}
N 1120 510 1120 600 {}
N 1120 480 1140 480 {}
N 1140 480 1140 600 {}
N 1120 -470 1120 -100 {}
N 1120 -100 1120 450 {}
N 1080 -500 1080 -100 {}
N 1080 -100 1080 480 {}
N 820 -100 1080 -100 {}
N 1420 -540 1420 -490 {}
N 1420 -540 1440 -540 {}
N 1440 -540 1850 -540 {}
N 1420 -460 1440 -460 {}
N 1440 -540 1440 -460 {}
N 1420 510 1420 600 {}
N 1420 480 1440 480 {}
N 1440 480 1440 600 {}
N 1420 -430 1420 -100 {}
N 1420 -100 1420 450 {}
N 1380 -460 1380 -100 {}
N 1380 -100 1380 480 {}
N 1120 -100 1380 -100 {}
N 1420 -100 1580 -100 {}
N 1660 -100 1850 -100 {}
T {ib is a sink: the bias block
draws 1 uA out of it} -660 -130 0 0 0.2 0.2 {}
T {mirrors off
while en is low} -740 -460 0 0 0.2 0.2 {}
T {en inverter,
minimum size} -820 -90 0 0 0.2 0.2 {}
T {1 uA diode, 4u long for the
output resistance of its copies} -440 -460 0 0 0.2 0.2 {}
T {opens ib
while en is low} -440 -260 0 0 0.2 0.2 {}
T {2 uA, two
fingers of Mbias} -140 -460 0 0 0.2 0.2 {}
T {490 kOhm of rppd at 2 uA puts ref
1.0 V above vpre. rppd spreads 10 % over
the corners, rhigh would spread 25 %.} -440 -60 0 0 0.2 0.2 {}
T {10 kOhm, shorted while out
is high: 20 mV of hysteresis} -440 40 0 0 0.2 0.2 {}
T {under 1 kOhm with c high,
a tenth of R2} 60 100 0 0 0.2 0.2 {}
T {1 uA tail} 460 -460 0 0 0.2 0.2 {}
T {4u/1u with the wells on the tail,
which then sits 0.7 V below
vdda at the trip point at ss_cold} 580 -250 0 0 0.2 0.2 {}
T {1u/2u mirror} 580 420 0 0 0.2 0.2 {}
T {1 uA pull-up} 860 -460 0 0 0.2 0.2 {}
T {twice the W/L of M4:
sinks M6's 1 uA at balance} 680 380 0 0 0.2 0.2 {}
T {feedback wire
to Mhys} 930 300 0 0 0.2 0.2 {}
T {holds c low
while en is low} -80 420 0 0 0.2 0.2 {}
T {minimum
inverter} 1160 -460 0 0 0.2 0.2 {}
T {wide: vddl 1.08 V
leaves little drive
at ss, -20 C} 1460 -420 0 0 0.2 0.2 {}
T {moves d
to vddl} 1460 400 0 0 0.2 0.2 {}
T {kit cell on vddl
for the sequencer} 1570 -40 0 0 0.2 0.2 {}
