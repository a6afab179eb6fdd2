v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 80 0 1 {name=p0 lab=nc}
C {ipin.sym} 100 100 0 0 {name=p1 lab=ncs}
C {iopin.sym} 100 120 0 1 {name=p2 lab=ns}
C {ipin.sym} 100 140 0 0 {name=p3 lab=gmin}
C {iopin.sym} 100 160 0 1 {name=p4 lab=dl}
C {ipin.sym} 100 180 0 0 {name=p5 lab=vcol}
C {ipin.sym} 100 200 0 0 {name=p6 lab=vpre}
C {ipin.sym} 100 220 0 0 {name=p7 lab=rego}
C {ipin.sym} 100 240 0 0 {name=p8 lab=ib_a1}
C {ipin.sym} 100 260 0 0 {name=p9 lab=ib_gm}
C {ipin.sym} 100 280 0 0 {name=p10 lab=ib_s}
C {ipin.sym} 100 300 0 0 {name=p11 lab=trim0}
C {ipin.sym} 100 320 0 0 {name=p12 lab=trim1}
C {ipin.sym} 100 340 0 0 {name=p13 lab=trim2}
C {ipin.sym} 100 360 0 0 {name=p14 lab=trim3}
C {ipin.sym} 100 380 0 0 {name=p15 lab=trim4}
C {ipin.sym} 100 400 0 0 {name=p16 lab=trim5}
C {ipin.sym} 100 420 0 0 {name=p17 lab=pre}
C {ipin.sym} 100 440 0 0 {name=p18 lab=pre_b}
C {ipin.sym} 100 460 0 0 {name=p19 lab=cbpre}
C {ipin.sym} 100 480 0 0 {name=p20 lab=cbpre_b}
C {ipin.sym} 100 500 0 0 {name=p21 lab=reg}
C {ipin.sym} 100 520 0 0 {name=p22 lab=reg_b}
C {ipin.sym} 100 540 0 0 {name=p23 lab=byp}
C {ipin.sym} 100 560 0 0 {name=p24 lab=byp_b}
C {ipin.sym} 100 580 0 0 {name=p25 lab=ref}
C {ipin.sym} 100 600 0 0 {name=p26 lab=ref_b}
C {ipin.sym} 100 620 0 0 {name=p27 lab=park}
C {ipin.sym} 100 640 0 0 {name=p28 lab=park_b}
C {ipin.sym} 100 660 0 0 {name=p29 lab=sense}
C {ipin.sym} 100 680 0 0 {name=p30 lab=sense_b}
C {ipin.sym} 100 700 0 0 {name=p31 lab=bal}
C {ipin.sym} 100 720 0 0 {name=p32 lab=bal_b}
C {ipin.sym} 100 740 0 0 {name=p33 lab=prog}
C {ipin.sym} 100 760 0 0 {name=p34 lab=prog_b}
C {ipin.sym} 100 780 0 0 {name=p35 lab=trm}
C {ipin.sym} 100 800 0 0 {name=p36 lab=trm_b}
C {ipin.sym} 100 820 0 0 {name=p37 lab=gm_c}
C {ipin.sym} 100 840 0 0 {name=p38 lab=gm_c_b}
C {ipin.sym} 100 860 0 0 {name=p39 lab=gm_m}
C {ipin.sym} 100 880 0 0 {name=p40 lab=gm_m_b}
C {ipin.sym} 100 900 0 0 {name=p41 lab=gm_f}
C {ipin.sym} 100 920 0 0 {name=p42 lab=gm_f_b}
C {iopin.sym} 100 0 0 1 {name=p43 lab=vdda}
C {iopin.sym} 100 1080 0 1 {name=p44 lab=vss}
C {xschem/front_sense.sym} 700 120 0 0 {name=xsense}
C {xschem/front_sink.sym} 1800 620 0 0 {name=xsink}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 600 1 0 {name=SWBALN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 720 3 0 {name=SWBALP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 710 0 0 {name=DBALN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 710 0 0 {name=DBALP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {xschem/front_a1.sym} 300 120 0 0 {name=xa1}
C {xschem/front_gm.sym} 700 600 0 0 {name=xgm}
C {xschem/front_trim.sym} 300 640 0 0 {name=xtrim}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 880 3 1 {name=SWPRE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 950 0 0 {name=DPRE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 840 1 0 {name=SWPGN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 960 3 0 {name=SWPGP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 950 0 0 {name=DPGN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 950 0 0 {name=DPGP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
T {park_b, gm_c, gm_m, gm_f and gm_f_b reach no device.
The level switches are PMOS, the fine Gm level opens both,
and the park switches are NMOS only.} 20 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 160 0 0 {name=l0 lab=vcol}
C {lab_pin.sym} 280 200 0 0 {name=l1 lab=ncs}
C {lab_pin.sym} 280 240 0 0 {name=l2 lab=ib_a1}
C {lab_pin.sym} 280 280 0 0 {name=l3 lab=sense}
C {lab_pin.sym} 280 310 0 0 {name=l4 lab=sense_b}
C {lab_pin.sym} 280 340 0 0 {name=l5 lab=park}
C {lab_pin.sym} 680 240 0 0 {name=l6 lab=vcol}
C {lab_pin.sym} 680 280 0 0 {name=l7 lab=ib_s}
C {lab_pin.sym} 680 310 0 0 {name=l8 lab=rego}
C {lab_pin.sym} 680 330 0 0 {name=l9 lab=reg}
C {lab_pin.sym} 680 350 0 0 {name=l10 lab=reg_b}
C {lab_pin.sym} 680 370 0 0 {name=l11 lab=byp}
C {lab_pin.sym} 680 390 0 0 {name=l12 lab=byp_b}
C {lab_wire.sym} 580 160 0 0 {name=l13 lab=a1o}
C {lab_wire.sym} 580 200 0 0 {name=l14 lab=vpark}
C {lab_wire.sym} 960 320 0 0 {name=l15 lab=g}
C {lab_pin.sym} 1060 160 0 1 {name=l16 lab=nc}
C {lab_pin.sym} 1060 240 0 1 {name=l17 lab=ns}
C {lab_pin.sym} 280 680 0 0 {name=l18 lab=ib_s}
C {lab_pin.sym} 280 720 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 280 750 0 0 {name=l20 lab=ref_b}
C {lab_pin.sym} 280 780 0 0 {name=l21 lab=trm}
C {lab_pin.sym} 280 810 0 0 {name=l22 lab=trm_b}
C {lab_pin.sym} 280 840 0 0 {name=l23 lab=trim0}
C {lab_pin.sym} 280 860 0 0 {name=l24 lab=trim1}
C {lab_pin.sym} 280 880 0 0 {name=l25 lab=trim2}
C {lab_pin.sym} 280 900 0 0 {name=l26 lab=trim3}
C {lab_pin.sym} 280 920 0 0 {name=l27 lab=trim4}
C {lab_pin.sym} 280 940 0 0 {name=l28 lab=trim5}
C {lab_pin.sym} 680 640 0 0 {name=l29 lab=gmin}
C {lab_pin.sym} 680 720 0 0 {name=l30 lab=ib_gm}
C {lab_pin.sym} 680 760 0 0 {name=l31 lab=gm_c_b}
C {lab_pin.sym} 680 780 0 0 {name=l32 lab=gm_m_b}
C {lab_wire.sym} 580 680 0 0 {name=l33 lab=rf}
C {lab_wire.sym} 960 640 0 0 {name=l34 lab=gmo}
T {SWBALN 1u/0.45u
Gm to Cb} 980 555 0 1 0.2 0.2 {}
C {lab_pin.sym} 1060 580 0 1 {name=l35 lab=bal}
C {lab_pin.sym} 1060 640 0 1 {name=l36 lab=vss}
T {SWBALP 2u/0.4u} 980 730 0 1 0.2 0.2 {}
C {lab_pin.sym} 1060 740 0 1 {name=l37 lab=bal_b}
C {lab_pin.sym} 1060 680 0 1 {name=l38 lab=vdda}
C {lab_wire.sym} 1760 660 0 0 {name=l39 lab=cb}
T {DBALN 0.5u/0.45u
dummy} 1180 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 710 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1180 710 0 0 {name=l41 lab=bal_b}
T {DBALP 1u/0.4u
dummy} 1360 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 710 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 1360 710 0 0 {name=l43 lab=bal}
C {lab_pin.sym} 1780 700 0 0 {name=l44 lab=ib_s}
C {lab_pin.sym} 1780 730 0 0 {name=l45 lab=cbpre}
C {lab_pin.sym} 1780 750 0 0 {name=l46 lab=cbpre_b}
C {lab_pin.sym} 1980 660 0 1 {name=l47 lab=nc}
T {SWPGN 2u/0.45u
Gm to the
data line} 980 795 0 1 0.2 0.2 {}
C {lab_pin.sym} 1060 820 0 1 {name=l48 lab=prog}
C {lab_pin.sym} 1060 880 0 1 {name=l49 lab=vss}
T {SWPGP 4u/0.4u} 980 970 0 1 0.2 0.2 {}
C {lab_pin.sym} 1060 980 0 1 {name=l50 lab=prog_b}
C {lab_pin.sym} 1060 920 0 1 {name=l51 lab=vdda}
C {lab_wire.sym} 1660 900 0 0 {name=l52 lab=dl}
T {DPGN 1u/0.45u
dummy} 1180 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 950 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1180 950 0 0 {name=l54 lab=prog_b}
T {DPGP 2u/0.4u
dummy} 1360 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 950 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 1360 950 0 0 {name=l56 lab=prog}
T {DPRE 1u/0.45u
dummy} 1540 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 950 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1540 950 0 0 {name=l58 lab=pre_b}
T {SWPRE 2u/0.45u
precharge to
vpre} 1770 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1730 860 0 1 {name=l59 lab=pre}
C {lab_pin.sym} 1730 920 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1780 900 0 1 {name=l61 lab=vpre}
T {front: column front end of the current-programming driver} 100 -80 0 0 0.4 0.4 {}
N 100 0 120 0 {}
N 100 1080 380 1080 {}
N 120 0 120 540 {}
N 120 0 380 0 {}
N 120 540 380 540 {}
N 160 460 380 460 {}
N 380 0 380 100 {}
N 380 0 800 0 {}
N 380 380 380 460 {}
N 380 460 800 460 {}
N 380 540 380 620 {}
N 380 540 780 540 {}
N 380 980 380 1080 {}
N 380 1080 780 1080 {}
N 480 160 580 160 {}
N 480 200 580 200 {}
N 480 680 580 680 {}
N 580 160 680 160 {}
N 580 200 680 200 {}
N 580 680 680 680 {}
N 780 540 780 580 {}
N 780 540 1880 540 {}
N 780 820 780 1080 {}
N 780 1080 1880 1080 {}
N 800 0 800 100 {}
N 800 0 2080 0 {}
N 800 440 800 460 {}
N 800 460 2080 460 {}
N 880 640 960 640 {}
N 920 160 1060 160 {}
N 920 240 1060 240 {}
N 920 320 960 320 {}
N 960 320 980 320 {}
N 960 640 1000 640 {}
N 1000 620 1000 640 {}
N 1000 620 1030 620 {}
N 1000 640 1000 700 {}
N 1000 700 1000 860 {}
N 1000 700 1030 700 {}
N 1000 860 1000 940 {}
N 1000 860 1030 860 {}
N 1000 940 1030 940 {}
N 1060 620 1060 640 {}
N 1060 680 1060 700 {}
N 1060 860 1060 880 {}
N 1060 920 1060 940 {}
N 1090 620 1120 620 {}
N 1090 700 1120 700 {}
N 1090 860 1120 860 {}
N 1090 940 1120 940 {}
N 1120 620 1120 660 {}
N 1120 660 1120 700 {}
N 1120 660 1220 660 {}
N 1120 860 1120 900 {}
N 1120 900 1120 940 {}
N 1120 900 1220 900 {}
N 1220 660 1220 680 {}
N 1220 660 1280 660 {}
N 1220 740 1280 740 {}
N 1220 900 1220 920 {}
N 1220 900 1280 900 {}
N 1220 980 1280 980 {}
N 1280 660 1280 740 {}
N 1280 660 1400 660 {}
N 1280 900 1280 980 {}
N 1280 900 1400 900 {}
N 1400 660 1400 680 {}
N 1400 660 1460 660 {}
N 1400 740 1460 740 {}
N 1400 900 1400 920 {}
N 1400 900 1460 900 {}
N 1400 980 1460 980 {}
N 1460 660 1460 740 {}
N 1460 660 1760 660 {}
N 1460 900 1460 980 {}
N 1460 900 1580 900 {}
N 1580 900 1580 920 {}
N 1580 900 1640 900 {}
N 1580 980 1640 980 {}
N 1640 900 1640 980 {}
N 1640 900 1660 900 {}
N 1660 900 1700 900 {}
N 1730 900 1730 920 {}
N 1760 660 1780 660 {}
N 1760 900 1780 900 {}
N 1880 540 1880 600 {}
N 1880 540 2040 540 {}
N 1880 800 1880 1080 {}
N 1880 1080 2080 1080 {}
N 2080 460 2080 1080 {}
