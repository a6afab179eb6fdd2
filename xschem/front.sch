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
C {ipin.sym} 100 940 0 0 {name=p45 lab=upper}
C {iopin.sym} 100 0 0 1 {name=p43 lab=vdda}
C {iopin.sym} 100 1180 0 1 {name=p44 lab=vss}
C {xschem/front_sense.sym} 700 120 0 0 {name=xsense}
C {xschem/front_sink.sym} 1800 720 0 0 {name=xsink}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 700 1 0 {name=SWBALN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 820 3 0 {name=SWBALP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 810 0 0 {name=DBALN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 810 0 0 {name=DBALP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {xschem/front_a1.sym} 300 120 0 0 {name=xa1}
C {xschem/front_gm.sym} 700 700 0 0 {name=xgm}
C {xschem/front_trim.sym} 300 740 0 0 {name=xtrim}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 980 3 1 {name=SWPRE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1050 0 0 {name=DPRE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 940 1 0 {name=SWPGN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1060 3 0 {name=SWPGP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1050 0 0 {name=DPGN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1050 0 0 {name=DPGP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
T {gm_c, gm_m, gm_f and gm_f_b reach no device.
The level switches are PMOS, the fine Gm level opens both,
and the park switches are NMOS only.} 20 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 160 0 0 {name=l0 lab=vcol}
C {lab_pin.sym} 280 200 0 0 {name=l1 lab=ncs}
C {lab_pin.sym} 280 240 0 0 {name=l2 lab=ib_a1}
C {lab_pin.sym} 280 280 0 0 {name=l3 lab=sense}
C {lab_pin.sym} 280 310 0 0 {name=l4 lab=sense_b}
C {lab_pin.sym} 280 340 0 0 {name=l5 lab=park}
C {lab_pin.sym} 680 240 0 0 {name=l7 lab=ib_s}
C {lab_pin.sym} 680 270 0 0 {name=l8 lab=rego}
C {lab_pin.sym} 680 290 0 0 {name=l9 lab=reg}
C {lab_pin.sym} 680 310 0 0 {name=l10 lab=reg_b}
C {lab_pin.sym} 680 330 0 0 {name=l11 lab=byp}
C {lab_pin.sym} 680 350 0 0 {name=l12 lab=byp_b}
C {lab_wire.sym} 580 160 0 0 {name=l13 lab=a1o}
C {lab_wire.sym} 580 200 0 0 {name=l14 lab=sg}
C {lab_wire.sym} 960 320 0 0 {name=l15 lab=g}
C {lab_pin.sym} 1060 160 0 1 {name=l16 lab=nc}
C {lab_pin.sym} 1060 240 0 1 {name=l17 lab=ns}
C {lab_pin.sym} 280 780 0 0 {name=l18 lab=ib_s}
C {lab_pin.sym} 280 820 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 280 850 0 0 {name=l20 lab=ref_b}
C {lab_pin.sym} 280 880 0 0 {name=l21 lab=trm}
C {lab_pin.sym} 280 910 0 0 {name=l22 lab=trm_b}
C {lab_pin.sym} 280 940 0 0 {name=l23 lab=trim0}
C {lab_pin.sym} 280 960 0 0 {name=l24 lab=trim1}
C {lab_pin.sym} 280 980 0 0 {name=l25 lab=trim2}
C {lab_pin.sym} 280 1000 0 0 {name=l26 lab=trim3}
C {lab_pin.sym} 280 1020 0 0 {name=l27 lab=trim4}
C {lab_pin.sym} 280 1040 0 0 {name=l28 lab=trim5}
C {lab_pin.sym} 680 740 0 0 {name=l29 lab=gmin}
C {lab_pin.sym} 680 820 0 0 {name=l30 lab=ib_gm}
C {lab_pin.sym} 680 860 0 0 {name=l31 lab=gm_c_b}
C {lab_pin.sym} 680 880 0 0 {name=l32 lab=gm_m_b}
C {lab_wire.sym} 580 780 0 0 {name=l33 lab=rf}
C {lab_wire.sym} 960 740 0 0 {name=l34 lab=gmo}
T {SWBALN 1u/0.45u
Gm to Cb} 980 655 0 1 0.2 0.2 {}
C {lab_pin.sym} 1060 680 0 1 {name=l35 lab=bal}
C {lab_pin.sym} 1060 740 0 1 {name=l36 lab=vss}
T {SWBALP 2u/0.4u} 980 830 0 1 0.2 0.2 {}
C {lab_pin.sym} 1060 840 0 1 {name=l37 lab=bal_b}
C {lab_pin.sym} 1060 780 0 1 {name=l38 lab=vdda}
C {lab_wire.sym} 1760 760 0 0 {name=l39 lab=cb}
T {DBALN 0.5u/0.45u
dummy} 1180 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 810 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1180 810 0 0 {name=l41 lab=bal_b}
T {DBALP 1u/0.4u
dummy} 1360 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 810 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 1360 810 0 0 {name=l43 lab=bal}
C {lab_pin.sym} 1780 800 0 0 {name=l44 lab=ib_s}
C {lab_pin.sym} 1780 830 0 0 {name=l45 lab=cbpre}
C {lab_pin.sym} 1780 850 0 0 {name=l46 lab=cbpre_b}
C {lab_pin.sym} 1980 760 0 1 {name=l47 lab=nc}
T {SWPGN 2u/0.45u
Gm to the
data line} 980 895 0 1 0.2 0.2 {}
C {lab_pin.sym} 1060 920 0 1 {name=l48 lab=prog}
C {lab_pin.sym} 1060 980 0 1 {name=l49 lab=vss}
T {SWPGP 4u/0.4u} 980 1070 0 1 0.2 0.2 {}
C {lab_pin.sym} 1060 1080 0 1 {name=l50 lab=prog_b}
C {lab_pin.sym} 1060 1020 0 1 {name=l51 lab=vdda}
C {lab_wire.sym} 1660 1000 0 0 {name=l52 lab=dl}
T {DPGN 1u/0.45u
dummy} 1180 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1050 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1180 1050 0 0 {name=l54 lab=prog_b}
T {DPGP 2u/0.4u
dummy} 1360 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1050 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 1360 1050 0 0 {name=l56 lab=prog}
T {DPRE 1u/0.45u
dummy} 1540 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1050 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1540 1050 0 0 {name=l58 lab=pre_b}
T {SWPRE 2u/0.45u
precharge to
vpre} 1770 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1730 960 0 1 {name=l59 lab=pre}
C {lab_pin.sym} 1730 1020 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1780 1000 0 1 {name=l61 lab=vpre}
T {front: column front end of the current-programming driver} 100 -80 0 0 0.4 0.4 {}
C {lab_pin.sym} 680 370 0 0 {name=l62 lab=park}
C {lab_pin.sym} 680 390 0 0 {name=l63 lab=park_b}
C {lab_pin.sym} 680 410 0 0 {name=l64 lab=sense}
C {lab_pin.sym} 680 430 0 0 {name=l65 lab=sense_b}
C {lab_pin.sym} 680 450 0 0 {name=l66 lab=cbpre}
C {lab_pin.sym} 680 470 0 0 {name=l67 lab=cbpre_b}
C {lab_pin.sym} 680 490 0 0 {name=l70 lab=upper}
C {lab_wire.sym} 960 400 0 0 {name=l68 lab=mbg}
C {lab_wire.sym} 2020 800 0 0 {name=l69 lab=kcg}
N 100 0 120 0 {}
N 100 1180 380 1180 {}
N 120 0 120 640 {}
N 120 0 380 0 {}
N 120 640 380 640 {}
N 160 520 380 520 {}
N 380 0 380 100 {}
N 380 0 800 0 {}
N 380 380 380 520 {}
N 380 520 800 520 {}
N 380 640 380 720 {}
N 380 640 780 640 {}
N 380 1080 380 1180 {}
N 380 1180 780 1180 {}
N 480 160 580 160 {}
N 480 200 580 200 {}
N 480 780 580 780 {}
N 580 160 680 160 {}
N 580 200 680 200 {}
N 580 780 680 780 {}
N 780 640 780 680 {}
N 780 640 1880 640 {}
N 780 920 780 1180 {}
N 780 1180 1880 1180 {}
N 800 0 800 100 {}
N 800 0 2080 0 {}
N 800 520 2080 520 {}
N 880 740 960 740 {}
N 920 160 1060 160 {}
N 920 240 1060 240 {}
N 920 320 960 320 {}
N 920 400 960 400 {}
N 960 320 980 320 {}
N 960 400 980 400 {}
N 960 740 1000 740 {}
N 1000 720 1000 740 {}
N 1000 720 1030 720 {}
N 1000 740 1000 800 {}
N 1000 800 1000 960 {}
N 1000 800 1030 800 {}
N 1000 960 1000 1040 {}
N 1000 960 1030 960 {}
N 1000 1040 1030 1040 {}
N 1060 720 1060 740 {}
N 1060 780 1060 800 {}
N 1060 960 1060 980 {}
N 1060 1020 1060 1040 {}
N 1090 720 1120 720 {}
N 1090 800 1120 800 {}
N 1090 960 1120 960 {}
N 1090 1040 1120 1040 {}
N 1120 720 1120 760 {}
N 1120 760 1120 800 {}
N 1120 760 1220 760 {}
N 1120 960 1120 1000 {}
N 1120 1000 1120 1040 {}
N 1120 1000 1220 1000 {}
N 1220 760 1220 780 {}
N 1220 760 1280 760 {}
N 1220 840 1280 840 {}
N 1220 1000 1220 1020 {}
N 1220 1000 1280 1000 {}
N 1220 1080 1280 1080 {}
N 1280 760 1280 840 {}
N 1280 760 1400 760 {}
N 1280 1000 1280 1080 {}
N 1280 1000 1400 1000 {}
N 1400 760 1400 780 {}
N 1400 760 1460 760 {}
N 1400 840 1460 840 {}
N 1400 1000 1400 1020 {}
N 1400 1000 1460 1000 {}
N 1400 1080 1460 1080 {}
N 1460 760 1460 840 {}
N 1460 760 1760 760 {}
N 1460 1000 1460 1080 {}
N 1460 1000 1580 1000 {}
N 1580 1000 1580 1020 {}
N 1580 1000 1640 1000 {}
N 1580 1080 1640 1080 {}
N 1640 1000 1640 1080 {}
N 1640 1000 1660 1000 {}
N 1660 1000 1700 1000 {}
N 1730 1000 1730 1020 {}
N 1760 760 1780 760 {}
N 1760 1000 1780 1000 {}
N 1880 640 1880 700 {}
N 1880 640 2040 640 {}
N 1880 900 1880 1180 {}
N 1880 1180 2080 1180 {}
N 1980 800 2020 800 {}
N 2020 800 2040 800 {}
N 2080 520 2080 1180 {}
