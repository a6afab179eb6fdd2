v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 240 0 0 {name=p1 lab=in}
C {ipin.sym} -360 400 0 0 {name=p2 lab=inb}
C {opin.sym} 1640 0 0 0 {name=p3 lab=out}
C {opin.sym} 1640 100 0 0 {name=p4 lab=outb}
C {iopin.sym} -360 -340 2 0 {name=p5 lab=vdda}
C {iopin.sym} -360 480 2 0 {name=p6 lab=vss}
N -360 -340 -160 -340 {lab=vdda}
N -160 -340 20 -340 {lab=vdda}
N 20 -340 380 -340 {lab=vdda}
N 380 -340 960 -340 {lab=vdda}
N 960 -340 1300 -340 {lab=vdda}
N -360 480 20 480 {lab=vss}
N 20 480 220 480 {lab=vss}
N 220 480 380 480 {lab=vss}
N 380 480 520 480 {lab=vss}
N 520 480 680 480 {lab=vss}
N 680 480 960 480 {lab=vss}
N 960 480 1300 480 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -140 0 1 {name=Mp1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -170 20 -190 {lab=vdda}
N 20 -190 20 -340 {lab=vdda}
N 20 -140 0 -140 {lab=vdda}
N 0 -140 0 -190 {lab=vdda}
N 0 -190 20 -190 {lab=vdda}
T {Weak keeper. 0.5u/1u lets Mn1 win with 1.08 V
on its gate at ss, -20 C and 3.6 V.} -310 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -140 0 0 {name=Mp2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 -170 380 -190 {lab=vdda}
N 380 -190 380 -340 {lab=vdda}
N 380 -140 400 -140 {lab=vdda}
N 400 -140 400 -190 {lab=vdda}
N 400 -190 380 -190 {lab=vdda}
T {Matches Mp1.} 450 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Mn1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 270 20 290 {lab=vss}
N 20 290 20 330 {lab=vss}
N 20 330 20 480 {lab=vss}
N 20 240 40 240 {lab=vss}
N 40 240 40 290 {lab=vss}
N 40 290 20 290 {lab=vss}
T {Two 2u fingers at minimum L. With 18 times
Mp1's W/L it pulls hb low within 1 ns at ss, -20 C.} -310 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 240 0 0 {name=Mn2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 270 380 290 {lab=vss}
N 380 290 380 480 {lab=vss}
N 380 240 400 240 {lab=vss}
N 400 240 400 290 {lab=vss}
N 400 290 380 290 {lab=vss}
T {Matches Mn1.} 430 300 0 0 0.2 0.2 {}
N -360 240 -20 240 {lab=in}
N -360 400 300 400 {lab=inb}
N 300 400 300 240 {lab=inb}
N 300 240 340 240 {lab=inb}
N 20 -110 20 -90 {lab=hb}
N 20 -90 20 60 {lab=hb}
N 20 60 20 210 {lab=hb}
N 380 -110 380 -70 {lab=h}
N 380 -70 380 100 {lab=h}
N 380 100 380 210 {lab=h}
N 60 -140 140 -140 {lab=h}
N 140 -140 140 -70 {lab=h}
N 140 -70 380 -70 {lab=h}
N 340 -140 260 -140 {lab=hb}
N 260 -140 260 -90 {lab=hb}
N 260 -90 20 -90 {lab=hb}
C {lab_wire.sym} 20 20 0 0 {name=l1 sig_type=std_logic lab=hb}
C {lab_wire.sym} 380 20 0 0 {name=l2 sig_type=std_logic lab=h}
C {sg13g2_pr/cap_cmim.sym} -160 -160 0 0 {name=Cpu model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
N -160 -190 -160 -340 {lab=vdda}
N -160 -130 -160 -90 {lab=hb}
N -160 -90 20 -90 {lab=hb}
T {Power-up bias. About 2 fF lifts hb with vdda while
both inputs are low, against Mn6's gate load on hb.
A 2u plate would slow hb enough to move the
crossing of out and outb off mid-rail at ff.} -340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 150 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
N 220 120 220 60 {lab=hb}
N 220 180 220 480 {lab=vss}
T {Estimated wire load of hb.} 100 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 150 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
N 520 120 520 100 {lab=h}
N 520 180 520 480 {lab=vss}
T {Estimated wire load of h.} 400 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 1 {name=Mn5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 190 680 250 {lab=k}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 280 0 1 {name=Mn6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 310 680 330 {lab=vss}
N 680 330 680 480 {lab=vss}
N 680 280 660 280 {lab=vss}
N 660 280 660 330 {lab=vss}
N 660 330 680 330 {lab=vss}
N 680 160 660 160 {lab=vss}
N 660 160 660 280 {lab=vss}
N 680 130 680 100 {lab=h}
T {Power-up state: out low and outb high. Every switch and
its dummy stay open and every DAC bit dumps until the
sequencer's reset state arrives, whatever the supply order.
Mn5 and Mn6 hold h low only while hb and outb are both
high, so they draw no static current and let go as soon
as Mn1 pulls hb low. 0.3u/1u each, as they only hold h
against leakage.} 580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -140 0 0 {name=Mp3 l=0.4u w=0.55u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 -170 960 -190 {lab=vdda}
N 960 -190 960 -340 {lab=vdda}
N 960 -140 980 -140 {lab=vdda}
N 980 -140 980 -190 {lab=vdda}
N 980 -190 960 -190 {lab=vdda}
T {Slow rise into 50 fF (1.3 ns) offsets
the latch's late side, so out and outb
cross near mid-rail.} 1010 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 240 0 0 {name=Mn3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 270 960 290 {lab=vss}
N 960 290 960 480 {lab=vss}
N 960 240 980 240 {lab=vss}
N 980 240 980 290 {lab=vss}
N 980 290 960 290 {lab=vss}
T {Fast fall into 50 fF (0.4 ns).} 1010 300 0 0 0.2 0.2 {}
N 20 60 220 60 {lab=hb}
N 220 60 880 60 {lab=hb}
N 920 -140 880 -140 {lab=hb}
N 880 -140 880 60 {lab=hb}
N 880 60 880 240 {lab=hb}
N 880 240 880 280 {lab=hb}
N 920 240 880 240 {lab=hb}
N 720 280 880 280 {lab=hb}
N 960 -110 960 0 {lab=out}
N 960 0 960 210 {lab=out}
N 960 0 1640 0 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -140 0 0 {name=Mp4 l=0.4u w=0.55u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1300 -170 1300 -190 {lab=vdda}
N 1300 -190 1300 -340 {lab=vdda}
N 1300 -140 1320 -140 {lab=vdda}
N 1320 -140 1320 -190 {lab=vdda}
N 1320 -190 1300 -190 {lab=vdda}
T {Matches Mp3.} 1350 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 240 0 0 {name=Mn4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 270 1300 290 {lab=vss}
N 1300 290 1300 480 {lab=vss}
N 1300 240 1320 240 {lab=vss}
N 1320 240 1320 290 {lab=vss}
N 1320 290 1300 290 {lab=vss}
T {Matches Mn3.} 1350 300 0 0 0.2 0.2 {}
N 380 100 520 100 {lab=h}
N 520 100 680 100 {lab=h}
N 680 100 1220 100 {lab=h}
N 1260 -140 1220 -140 {lab=h}
N 1220 -140 1220 100 {lab=h}
N 1220 100 1220 240 {lab=h}
N 1220 240 1260 240 {lab=h}
N 1300 -110 1300 100 {lab=outb}
N 1300 100 1300 140 {lab=outb}
N 1300 140 1300 210 {lab=outb}
N 1300 100 1640 100 {lab=outb}
N 720 160 760 160 {lab=outb}
N 760 160 760 140 {lab=outb}
N 760 140 1300 140 {lab=outb}
