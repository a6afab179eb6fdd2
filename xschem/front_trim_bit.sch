v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdda}
C {iopin.sym} 0 560 0 1 {name=p1 lab=vss}
C {ipin.sym} 20 400 0 0 {name=p2 lab=trm}
C {ipin.sym} 20 430 0 0 {name=p3 lab=trm_b}
C {ipin.sym} 60 190 0 0 {name=p4 lab=bit}
C {iopin.sym} 490 500 0 0 {name=p5 lab=vtr}
C {iopin.sym} 800 140 0 0 {name=p6 lab=plate}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=MTI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 120 0 0 {name=MTJ l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 450 0 0 {name=MTA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 330 0 0 {name=MTB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 190 0 0 {name=MTC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 190 0 0 {name=MTD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
T {MTJ 1u/0.45u
code inverter} 250 95 0 0 0.2 0.2 {}
T {MTI 1u/0.45u
code inverter} 250 260 0 0 0.2 0.2 {}
T {MTD 1u/0.45u
plate at vtr when
the bit is clear} 370 90 0 0 0.2 0.2 {}
T {MTC 1u/0.45u
plate at vtr
while idle} 560 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 190 0 1 {name=l0 lab=vss}
C {lab_pin.sym} 580 190 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 540 190 0 0 {name=l2 lab=trm_b}
T {MTB 1u/0.45u
series half} 750 325 0 0 0.2 0.2 {}
T {MTA 1u/0.45u
plate to vss when
programming and bit
set, so a higher code
lowers the reference
and raises the current} 750 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 330 0 0 {name=l3 lab=bit}
C {lab_pin.sym} 660 450 0 0 {name=l4 lab=trm}
C {lab_pin.sym} 700 330 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 700 450 0 1 {name=l6 lab=vss}
T {Trim bit: one plate of the trim bank} 0 -80 0 0 0.4 0.4 {}
N 0 0 220 0 {}
N 0 560 220 560 {}
N 60 190 160 190 {}
N 160 120 160 190 {}
N 160 120 180 120 {}
N 160 190 160 260 {}
N 160 260 180 260 {}
N 220 0 220 90 {}
N 220 0 900 0 {}
N 220 90 240 90 {}
N 220 120 240 120 {}
N 220 150 220 190 {}
N 220 190 220 230 {}
N 220 190 360 190 {}
N 220 260 240 260 {}
N 220 290 220 560 {}
N 220 290 240 290 {}
N 220 560 700 560 {}
N 240 90 240 120 {}
N 240 260 240 290 {}
N 400 140 400 160 {}
N 400 140 580 140 {}
N 400 220 400 260 {}
N 400 260 490 260 {}
N 490 260 490 500 {}
N 490 260 580 260 {}
N 580 140 580 160 {}
N 580 140 700 140 {}
N 580 220 580 260 {}
N 700 140 700 300 {}
N 700 140 800 140 {}
N 700 360 700 420 {}
N 700 480 700 560 {}
N 700 560 900 560 {}
