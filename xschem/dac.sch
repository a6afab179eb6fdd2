v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 4500 570 0 0 {name=p1 lab=out}
C {opin.sym} 4500 530 0 0 {name=p2 lab=dump}
C {ipin.sym} 1010 390 0 1 {name=p3 lab=bit0}
C {ipin.sym} 1370 390 0 1 {name=p4 lab=bit1}
C {ipin.sym} 1730 390 0 1 {name=p5 lab=bit2}
C {ipin.sym} 2090 390 0 1 {name=p6 lab=bit3}
C {ipin.sym} 2450 390 0 1 {name=p7 lab=bit4}
C {ipin.sym} 2810 390 0 1 {name=p8 lab=bit5}
C {ipin.sym} 3170 390 0 1 {name=p9 lab=bit6}
C {ipin.sym} 3530 390 0 1 {name=p10 lab=bit7}
C {ipin.sym} 3890 390 0 1 {name=p11 lab=bit8}
C {ipin.sym} 4250 390 0 1 {name=p12 lab=bit9}
C {ipin.sym} 800 390 0 0 {name=p13 lab=bitb0}
C {ipin.sym} 1160 390 0 0 {name=p14 lab=bitb1}
C {ipin.sym} 1520 390 0 0 {name=p15 lab=bitb2}
C {ipin.sym} 1880 390 0 0 {name=p16 lab=bitb3}
C {ipin.sym} 2240 390 0 0 {name=p17 lab=bitb4}
C {ipin.sym} 2600 390 0 0 {name=p18 lab=bitb5}
C {ipin.sym} 2960 390 0 0 {name=p19 lab=bitb6}
C {ipin.sym} 3320 390 0 0 {name=p20 lab=bitb7}
C {ipin.sym} 3680 390 0 0 {name=p21 lab=bitb8}
C {ipin.sym} 4040 390 0 0 {name=p22 lab=bitb9}
C {ipin.sym} 0 420 0 0 {name=p23 lab=ib}
C {iopin.sym} 0 0 0 1 {name=p24 lab=vdda}
C {iopin.sym} 0 690 0 1 {name=p25 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=Mref l=8u w=62.5u ng=125 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 250 0 0 {name=Mrefc l=2u w=62.5u ng=125 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 350 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=7 m=1 hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 4290 630 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 120 480 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 100 0 0 {name=Msl l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 250 0 0 {name=Mc2 l=9.6u w=1.2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 250 0 0 {name=Mc1 l=9.6u w=0.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 250 0 0 {name=Mc0 l=9.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 250 0 0 {name=Mct l=9.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=Ms3 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 250 0 0 {name=Mc3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 100 0 0 {name=Ms4 l=8u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 250 0 0 {name=Mc4 l=2u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 100 0 0 {name=Ms5 l=8u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 250 0 0 {name=Mc5 l=2u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 100 0 0 {name=Ms6 l=8u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 250 0 0 {name=Mc6 l=2u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 100 0 0 {name=Ms7 l=8u w=8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 250 0 0 {name=Mc7 l=2u w=8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 100 0 0 {name=Ms8 l=8u w=16u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 250 0 0 {name=Mc8 l=2u w=16u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 4060 100 0 0 {name=Ms9 l=8u w=32u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 4060 250 0 0 {name=Mc9 l=2u w=32u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 390 0 0 {name=Mo0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 390 0 1 {name=Md0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 390 0 0 {name=Mo1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 390 0 1 {name=Md1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 390 0 0 {name=Mo2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1710 390 0 1 {name=Md2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 390 0 0 {name=Mo3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2070 390 0 1 {name=Md3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 390 0 0 {name=Mo4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2430 390 0 1 {name=Md4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 390 0 0 {name=Mo5 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2790 390 0 1 {name=Md5 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 390 0 0 {name=Mo6 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 390 0 1 {name=Md6 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 390 0 0 {name=Mo7 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3510 390 0 1 {name=Md7 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 390 0 0 {name=Mo8 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3870 390 0 1 {name=Md8 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 4060 390 0 0 {name=Mo9 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 4230 390 0 1 {name=Md9 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 220 100 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 250 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 100 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 250 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1200 250 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 250 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 250 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 100 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 250 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2280 100 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2280 250 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2640 100 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2640 250 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3000 100 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3000 250 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3360 100 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3360 250 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3720 100 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3720 250 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4080 100 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4080 250 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 390 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 970 390 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1200 390 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1330 390 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 390 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1690 390 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 390 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2050 390 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2280 390 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2410 390 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2640 390 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2770 390 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3000 390 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3130 390 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3360 390 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3490 390 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3720 390 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3850 390 0 0 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4080 390 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4210 390 0 0 {name=l41 sig_type=std_logic lab=vdda}
T {Mref 62.5u/8u ng=125
125 units of 0.5u/8u carry the
1 uA as 8 nA each. Long L
for matching.} 295 68 0 0 0.2 0.2 {}
T {Mrefc 62.5u/2u ng=125
125 cascode units at the bit
cascodes' density, so Mref's
drain and every source drain
sit alike.} 295 218 0 0 0.2 0.2 {}
T {R1 0.5u/60u
250 kOhm drops 0.25 V at 1 uA
below the source gates, so each
source keeps about 0.22 V of Vsd.} 235 320 0 0 0.2 0.2 {}
T {C1 20f
estimated wire load of out
along the ten switch pairs} 4305 605 0 0 0.2 0.2 {}
T {C2 30f
estimated wire load of
the shared cascode gate
across the array} 135 455 0 0 0.2 0.2 {}
T {Msl 0.5u/8u
One unit, 8 nA, split for bits
0 to 2 by the divider below.} 675 68 0 0 0.2 0.2 {}
T {Mc2 1.2u/9.6u ng=4
Four of eight divider fingers
take 4 nA. 0.3u/9.6u keeps the
reference's current density.} 1615 218 0 0 0.2 0.2 {}
T {Mc1 0.6u/9.6u ng=2
Two of eight divider fingers
take 2 nA. Shared gate and
source make the split follow
the finger count.} 1255 218 0 0 0.2 0.2 {}
T {Mc0 0.3u/9.6u
One of eight divider fingers
takes 1 nA.} 895 218 0 0 0.2 0.2 {}
T {Mct 0.3u/9.6u
The eighth divider
finger sends the
spare 1 nA to dump.} 610 295 0 0 0.2 0.2 {}
T {Ms3 0.5u/8u
1 reference unit gives
8 nA.} 1975 68 0 0 0.2 0.2 {}
T {Mc3 0.5u/2u
1 cascode unit at the
reference's density.} 1975 218 0 0 0.2 0.2 {}
T {Ms4 1u/8u ng=2
2 reference units give
16 nA.} 2335 68 0 0 0.2 0.2 {}
T {Mc4 1u/2u ng=2
2 cascode units at the
reference's density.} 2335 218 0 0 0.2 0.2 {}
T {Ms5 2u/8u ng=4
4 reference units give
32 nA.} 2695 68 0 0 0.2 0.2 {}
T {Mc5 2u/2u ng=4
4 cascode units at the
reference's density.} 2695 218 0 0 0.2 0.2 {}
T {Ms6 4u/8u ng=8
8 reference units give
64 nA.} 3055 68 0 0 0.2 0.2 {}
T {Mc6 4u/2u ng=8
8 cascode units at the
reference's density.} 3055 218 0 0 0.2 0.2 {}
T {Ms7 8u/8u ng=16
16 reference units give
128 nA.} 3415 68 0 0 0.2 0.2 {}
T {Mc7 8u/2u ng=16
16 cascode units at the
reference's density.} 3415 218 0 0 0.2 0.2 {}
T {Ms8 16u/8u ng=32
32 reference units give
256 nA.} 3775 68 0 0 0.2 0.2 {}
T {Mc8 16u/2u ng=32
32 cascode units at the
reference's density.} 3775 218 0 0 0.2 0.2 {}
T {Ms9 32u/8u ng=64
64 reference units give
512 nA.} 4135 68 0 0 0.2 0.2 {}
T {Mc9 32u/2u ng=64
64 cascode units at the
reference's density.} 4135 218 0 0 0.2 0.2 {}
T {Mo0 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 832 425 0 1 0.2 0.2 {}
T {Md0 0.3u/0.4u
Matches its
out switch.} 978 425 0 0 0.2 0.2 {}
T {Mo1 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 1192 425 0 1 0.2 0.2 {}
T {Md1 0.3u/0.4u
Matches its
out switch.} 1338 425 0 0 0.2 0.2 {}
T {Mo2 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 1552 425 0 1 0.2 0.2 {}
T {Md2 0.3u/0.4u
Matches its
out switch.} 1698 425 0 0 0.2 0.2 {}
T {Mo3 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 1912 425 0 1 0.2 0.2 {}
T {Md3 0.3u/0.4u
Matches its
out switch.} 2058 425 0 0 0.2 0.2 {}
T {Mo4 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 2272 425 0 1 0.2 0.2 {}
T {Md4 0.3u/0.4u
Matches its
out switch.} 2418 425 0 0 0.2 0.2 {}
T {Mo5 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 2632 425 0 1 0.2 0.2 {}
T {Md5 0.3u/0.4u
Matches its
out switch.} 2778 425 0 0 0.2 0.2 {}
T {Mo6 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 2992 425 0 1 0.2 0.2 {}
T {Md6 0.3u/0.4u
Matches its
out switch.} 3138 425 0 0 0.2 0.2 {}
T {Mo7 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 3352 425 0 1 0.2 0.2 {}
T {Md7 0.3u/0.4u
Matches its
out switch.} 3498 425 0 0 0.2 0.2 {}
T {Mo8 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 3712 425 0 1 0.2 0.2 {}
T {Md8 0.3u/0.4u
Matches its
out switch.} 3858 425 0 0 0.2 0.2 {}
T {Mo9 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 4072 425 0 1 0.2 0.2 {}
T {Md9 0.3u/0.4u
Matches its
out switch.} 4218 425 0 0 0.2 0.2 {}
T {DAC: 1 uA reference, divider for bits 0 to 2, sources for bits 3 to 9, switch pairs to out and dump} 0 -90 0 0 0.4 0.4 {}
N 220 0 220 70 {}
N 220 130 220 220 {}
N 220 280 220 300 {}
N 220 300 220 320 {}
N 220 300 100 300 {}
N 100 40 100 300 {}
N 180 40 180 100 {}
N 180 180 180 250 {}
N 220 380 220 420 {}
N 0 420 120 420 {}
N 120 420 220 420 {}
N 220 420 480 420 {}
N 480 180 480 420 {}
N 4290 570 4290 600 {}
N 4290 660 4290 690 {}
N 120 420 120 450 {}
N 120 510 120 690 {}
N 600 0 600 70 {}
N 560 40 560 100 {}
N 600 130 600 150 {}
N 600 150 600 220 {}
N 1560 150 1560 220 {}
N 1520 180 1520 250 {}
N 1200 150 1200 220 {}
N 1160 180 1160 250 {}
N 840 150 840 220 {}
N 800 180 800 250 {}
N 560 180 560 250 {}
N 600 280 600 530 {}
N 600 150 840 150 {}
N 840 150 1200 150 {}
N 1200 150 1560 150 {}
N 1920 0 1920 70 {}
N 1880 40 1880 100 {}
N 1880 180 1880 250 {}
N 1920 130 1920 220 {}
N 2280 0 2280 70 {}
N 2240 40 2240 100 {}
N 2240 180 2240 250 {}
N 2280 130 2280 220 {}
N 2640 0 2640 70 {}
N 2600 40 2600 100 {}
N 2600 180 2600 250 {}
N 2640 130 2640 220 {}
N 3000 0 3000 70 {}
N 2960 40 2960 100 {}
N 2960 180 2960 250 {}
N 3000 130 3000 220 {}
N 3360 0 3360 70 {}
N 3320 40 3320 100 {}
N 3320 180 3320 250 {}
N 3360 130 3360 220 {}
N 3720 0 3720 70 {}
N 3680 40 3680 100 {}
N 3680 180 3680 250 {}
N 3720 130 3720 220 {}
N 4080 0 4080 70 {}
N 4040 40 4040 100 {}
N 4040 180 4040 250 {}
N 4080 130 4080 220 {}
N 840 280 840 320 {}
N 840 320 840 360 {}
N 840 320 970 320 {}
N 970 320 970 360 {}
N 840 420 840 570 {}
N 970 420 970 530 {}
N 1200 280 1200 320 {}
N 1200 320 1200 360 {}
N 1200 320 1330 320 {}
N 1330 320 1330 360 {}
N 1200 420 1200 570 {}
N 1330 420 1330 530 {}
N 1560 280 1560 320 {}
N 1560 320 1560 360 {}
N 1560 320 1690 320 {}
N 1690 320 1690 360 {}
N 1560 420 1560 570 {}
N 1690 420 1690 530 {}
N 1920 280 1920 320 {}
N 1920 320 1920 360 {}
N 1920 320 2050 320 {}
N 2050 320 2050 360 {}
N 1920 420 1920 570 {}
N 2050 420 2050 530 {}
N 2280 280 2280 320 {}
N 2280 320 2280 360 {}
N 2280 320 2410 320 {}
N 2410 320 2410 360 {}
N 2280 420 2280 570 {}
N 2410 420 2410 530 {}
N 2640 280 2640 320 {}
N 2640 320 2640 360 {}
N 2640 320 2770 320 {}
N 2770 320 2770 360 {}
N 2640 420 2640 570 {}
N 2770 420 2770 530 {}
N 3000 280 3000 320 {}
N 3000 320 3000 360 {}
N 3000 320 3130 320 {}
N 3130 320 3130 360 {}
N 3000 420 3000 570 {}
N 3130 420 3130 530 {}
N 3360 280 3360 320 {}
N 3360 320 3360 360 {}
N 3360 320 3490 320 {}
N 3490 320 3490 360 {}
N 3360 420 3360 570 {}
N 3490 420 3490 530 {}
N 3720 280 3720 320 {}
N 3720 320 3720 360 {}
N 3720 320 3850 320 {}
N 3850 320 3850 360 {}
N 3720 420 3720 570 {}
N 3850 420 3850 530 {}
N 4080 280 4080 320 {}
N 4080 320 4080 360 {}
N 4080 320 4210 320 {}
N 4210 320 4210 360 {}
N 4080 420 4080 570 {}
N 4210 420 4210 530 {}
N 0 0 220 0 {}
N 220 0 600 0 {}
N 600 0 1920 0 {}
N 1920 0 2280 0 {}
N 2280 0 2640 0 {}
N 2640 0 3000 0 {}
N 3000 0 3360 0 {}
N 3360 0 3720 0 {}
N 3720 0 4080 0 {}
N 100 40 180 40 {}
N 180 40 560 40 {}
N 560 40 1880 40 {}
N 1880 40 2240 40 {}
N 2240 40 2600 40 {}
N 2600 40 2960 40 {}
N 2960 40 3320 40 {}
N 3320 40 3680 40 {}
N 3680 40 4040 40 {}
N 180 180 480 180 {}
N 480 180 560 180 {}
N 560 180 800 180 {}
N 800 180 1160 180 {}
N 1160 180 1520 180 {}
N 1520 180 1880 180 {}
N 1880 180 2240 180 {}
N 2240 180 2600 180 {}
N 2600 180 2960 180 {}
N 2960 180 3320 180 {}
N 3320 180 3680 180 {}
N 3680 180 4040 180 {}
N 0 690 120 690 {}
N 120 690 4290 690 {}
N 840 570 1200 570 {}
N 1200 570 1560 570 {}
N 1560 570 1920 570 {}
N 1920 570 2280 570 {}
N 2280 570 2640 570 {}
N 2640 570 3000 570 {}
N 3000 570 3360 570 {}
N 3360 570 3720 570 {}
N 3720 570 4080 570 {}
N 4080 570 4290 570 {}
N 4290 570 4500 570 {}
N 600 530 970 530 {}
N 970 530 1330 530 {}
N 1330 530 1690 530 {}
N 1690 530 2050 530 {}
N 2050 530 2410 530 {}
N 2410 530 2770 530 {}
N 2770 530 3130 530 {}
N 3130 530 3490 530 {}
N 3490 530 3850 530 {}
N 3850 530 4210 530 {}
N 4210 530 4500 530 {}
