v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 4320 570 0 0 {name=p1 lab=out}
C {opin.sym} 4320 530 0 0 {name=p2 lab=dump}
C {ipin.sym} 980 390 0 1 {name=p3 lab=bit0}
C {ipin.sym} 1320 390 0 1 {name=p4 lab=bit1}
C {ipin.sym} 1660 390 0 1 {name=p5 lab=bit2}
C {ipin.sym} 2000 390 0 1 {name=p6 lab=bit3}
C {ipin.sym} 2340 390 0 1 {name=p7 lab=bit4}
C {ipin.sym} 2680 390 0 1 {name=p8 lab=bit5}
C {ipin.sym} 3020 390 0 1 {name=p9 lab=bit6}
C {ipin.sym} 3360 390 0 1 {name=p10 lab=bit7}
C {ipin.sym} 3700 390 0 1 {name=p11 lab=bit8}
C {ipin.sym} 4040 390 0 1 {name=p12 lab=bit9}
C {ipin.sym} 800 390 0 0 {name=p13 lab=bitb0}
C {ipin.sym} 1140 390 0 0 {name=p14 lab=bitb1}
C {ipin.sym} 1480 390 0 0 {name=p15 lab=bitb2}
C {ipin.sym} 1820 390 0 0 {name=p16 lab=bitb3}
C {ipin.sym} 2160 390 0 0 {name=p17 lab=bitb4}
C {ipin.sym} 2500 390 0 0 {name=p18 lab=bitb5}
C {ipin.sym} 2840 390 0 0 {name=p19 lab=bitb6}
C {ipin.sym} 3180 390 0 0 {name=p20 lab=bitb7}
C {ipin.sym} 3520 390 0 0 {name=p21 lab=bitb8}
C {ipin.sym} 3860 390 0 0 {name=p22 lab=bitb9}
C {ipin.sym} 0 420 0 0 {name=p23 lab=ib}
C {iopin.sym} 0 0 0 1 {name=p24 lab=vdda}
C {iopin.sym} 0 690 0 1 {name=p25 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=Mref l=8u w=62.5u ng=125 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 250 0 0 {name=Mrefc l=2u w=62.5u ng=125 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 350 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=7 m=1 hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 4080 630 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 120 480 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 100 0 0 {name=Msl l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=Mc2 l=9.6u w=1.2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 250 0 0 {name=Mc1 l=9.6u w=0.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 250 0 0 {name=Mc0 l=9.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 250 0 0 {name=Mct l=9.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 100 0 0 {name=Ms3 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 250 0 0 {name=Mc3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 100 0 0 {name=Ms4 l=8u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 250 0 0 {name=Mc4 l=2u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 100 0 0 {name=Ms5 l=8u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 250 0 0 {name=Mc5 l=2u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 100 0 0 {name=Ms6 l=8u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 250 0 0 {name=Mc6 l=2u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 100 0 0 {name=Ms7 l=8u w=8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 250 0 0 {name=Mc7 l=2u w=8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 100 0 0 {name=Ms8 l=8u w=16u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 250 0 0 {name=Mc8 l=2u w=16u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 100 0 0 {name=Ms9 l=8u w=32u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 250 0 0 {name=Mc9 l=2u w=32u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 390 0 0 {name=Mo0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 390 0 1 {name=Md0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 390 0 0 {name=Mo1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 390 0 1 {name=Md1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 390 0 0 {name=Mo2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 390 0 1 {name=Md2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 390 0 0 {name=Mo3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 390 0 1 {name=Md3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 390 0 0 {name=Mo4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 390 0 1 {name=Md4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 390 0 0 {name=Mo5 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 390 0 1 {name=Md5 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 390 0 0 {name=Mo6 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 390 0 1 {name=Md6 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 390 0 0 {name=Mo7 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 390 0 1 {name=Md7 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 390 0 0 {name=Mo8 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 390 0 1 {name=Md8 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 390 0 0 {name=Mo9 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 4020 390 0 1 {name=Md9 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 220 100 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 250 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 100 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 250 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 250 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 250 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 250 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1860 100 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1860 250 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2200 100 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2200 250 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2540 100 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2540 250 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2880 100 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2880 250 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3220 100 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3220 250 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3560 100 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3560 250 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3900 100 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3900 250 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 390 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 940 390 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 390 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 390 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 390 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 390 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1860 390 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1960 390 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2200 390 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2300 390 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2540 390 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2640 390 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2880 390 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 390 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3220 390 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3320 390 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3560 390 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3660 390 0 0 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3900 390 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4000 390 0 0 {name=l41 sig_type=std_logic lab=vdda}
T {Mref 62.5u/8u ng=125
125 units of 0.5u/8u carry the
1 uA as 8 nA each. Long L
for matching.} 295 68 0 0 0.2 0.2 {}
T {Mrefc 62.5u/2u ng=125
125 cascode units at the bit
cascodes' density, so xr and
every x node sit alike.} 295 218 0 0 0.2 0.2 {}
T {R1 0.5u/60u
250 kOhm drops 0.25 V at 1 uA
below pb, so each source keeps
about 0.22 V of Vsd.} 235 320 0 0 0.2 0.2 {}
T {C1 20f
estimated wire load of out
along the ten switch pairs} 4095 605 0 0 0.2 0.2 {}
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
reference's current density.} 1575 218 0 0 0.2 0.2 {}
T {Mc1 0.6u/9.6u ng=2
Two of eight divider fingers
take 2 nA. Shared gate and
source make the split follow
the finger count.} 1235 218 0 0 0.2 0.2 {}
T {Mc0 0.3u/9.6u
One of eight divider fingers
takes 1 nA.} 895 218 0 0 0.2 0.2 {}
T {Mct 0.3u/9.6u
The eighth divider
finger sends the
spare 1 nA to dump.} 610 295 0 0 0.2 0.2 {}
T {Ms3 0.5u/8u
1 reference unit gives
8 nA.} 1915 68 0 0 0.2 0.2 {}
T {Mc3 0.5u/2u
1 cascode unit at the
reference's density.} 1915 218 0 0 0.2 0.2 {}
T {Ms4 1u/8u ng=2
2 reference units give
16 nA.} 2255 68 0 0 0.2 0.2 {}
T {Mc4 1u/2u ng=2
2 cascode units at the
reference's density.} 2255 218 0 0 0.2 0.2 {}
T {Ms5 2u/8u ng=4
4 reference units give
32 nA.} 2595 68 0 0 0.2 0.2 {}
T {Mc5 2u/2u ng=4
4 cascode units at the
reference's density.} 2595 218 0 0 0.2 0.2 {}
T {Ms6 4u/8u ng=8
8 reference units give
64 nA.} 2935 68 0 0 0.2 0.2 {}
T {Mc6 4u/2u ng=8
8 cascode units at the
reference's density.} 2935 218 0 0 0.2 0.2 {}
T {Ms7 8u/8u ng=16
16 reference units give
128 nA.} 3275 68 0 0 0.2 0.2 {}
T {Mc7 8u/2u ng=16
16 cascode units at the
reference's density.} 3275 218 0 0 0.2 0.2 {}
T {Ms8 16u/8u ng=32
32 reference units give
256 nA.} 3615 68 0 0 0.2 0.2 {}
T {Mc8 16u/2u ng=32
32 cascode units at the
reference's density.} 3615 218 0 0 0.2 0.2 {}
T {Ms9 32u/8u ng=64
64 reference units give
512 nA.} 3955 68 0 0 0.2 0.2 {}
T {Mc9 32u/2u ng=64
64 cascode units at the
reference's density.} 3955 218 0 0 0.2 0.2 {}
T {Mo0 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 832 425 0 1 0.2 0.2 {}
T {Md0 0.3u/0.4u
Matches its
out switch.} 948 425 0 0 0.2 0.2 {}
T {Mo1 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 1172 425 0 1 0.2 0.2 {}
T {Md1 0.3u/0.4u
Matches its
out switch.} 1288 425 0 0 0.2 0.2 {}
T {Mo2 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 1512 425 0 1 0.2 0.2 {}
T {Md2 0.3u/0.4u
Matches its
out switch.} 1628 425 0 0 0.2 0.2 {}
T {Mo3 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 1852 425 0 1 0.2 0.2 {}
T {Md3 0.3u/0.4u
Matches its
out switch.} 1968 425 0 0 0.2 0.2 {}
T {Mo4 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 2192 425 0 1 0.2 0.2 {}
T {Md4 0.3u/0.4u
Matches its
out switch.} 2308 425 0 0 0.2 0.2 {}
T {Mo5 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 2532 425 0 1 0.2 0.2 {}
T {Md5 0.3u/0.4u
Matches its
out switch.} 2648 425 0 0 0.2 0.2 {}
T {Mo6 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 2872 425 0 1 0.2 0.2 {}
T {Md6 0.3u/0.4u
Matches its
out switch.} 2988 425 0 0 0.2 0.2 {}
T {Mo7 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 3212 425 0 1 0.2 0.2 {}
T {Md7 0.3u/0.4u
Matches its
out switch.} 3328 425 0 0 0.2 0.2 {}
T {Mo8 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 3552 425 0 1 0.2 0.2 {}
T {Md8 0.3u/0.4u
Matches its
out switch.} 3668 425 0 0 0.2 0.2 {}
T {Mo9 0.3u/0.4u
Minimum switch
for the least
gate charge.
About 10 mV
at 512 nA.} 3892 425 0 1 0.2 0.2 {}
T {Md9 0.3u/0.4u
Matches its
out switch.} 4008 425 0 0 0.2 0.2 {}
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
N 4080 570 4080 600 {}
N 4080 660 4080 690 {}
N 120 420 120 450 {}
N 120 510 120 690 {}
N 600 0 600 70 {}
N 560 40 560 100 {}
N 600 130 600 150 {}
N 600 150 600 220 {}
N 1520 150 1520 220 {}
N 1480 180 1480 250 {}
N 1180 150 1180 220 {}
N 1140 180 1140 250 {}
N 840 150 840 220 {}
N 800 180 800 250 {}
N 560 180 560 250 {}
N 600 280 600 530 {}
N 600 150 840 150 {}
N 840 150 1180 150 {}
N 1180 150 1520 150 {}
N 1860 0 1860 70 {}
N 1820 40 1820 100 {}
N 1820 180 1820 250 {}
N 1860 130 1860 220 {}
N 2200 0 2200 70 {}
N 2160 40 2160 100 {}
N 2160 180 2160 250 {}
N 2200 130 2200 220 {}
N 2540 0 2540 70 {}
N 2500 40 2500 100 {}
N 2500 180 2500 250 {}
N 2540 130 2540 220 {}
N 2880 0 2880 70 {}
N 2840 40 2840 100 {}
N 2840 180 2840 250 {}
N 2880 130 2880 220 {}
N 3220 0 3220 70 {}
N 3180 40 3180 100 {}
N 3180 180 3180 250 {}
N 3220 130 3220 220 {}
N 3560 0 3560 70 {}
N 3520 40 3520 100 {}
N 3520 180 3520 250 {}
N 3560 130 3560 220 {}
N 3900 0 3900 70 {}
N 3860 40 3860 100 {}
N 3860 180 3860 250 {}
N 3900 130 3900 220 {}
N 840 280 840 320 {}
N 840 320 840 360 {}
N 840 320 940 320 {}
N 940 320 940 360 {}
N 840 420 840 570 {}
N 940 420 940 530 {}
N 1180 280 1180 320 {}
N 1180 320 1180 360 {}
N 1180 320 1280 320 {}
N 1280 320 1280 360 {}
N 1180 420 1180 570 {}
N 1280 420 1280 530 {}
N 1520 280 1520 320 {}
N 1520 320 1520 360 {}
N 1520 320 1620 320 {}
N 1620 320 1620 360 {}
N 1520 420 1520 570 {}
N 1620 420 1620 530 {}
N 1860 280 1860 320 {}
N 1860 320 1860 360 {}
N 1860 320 1960 320 {}
N 1960 320 1960 360 {}
N 1860 420 1860 570 {}
N 1960 420 1960 530 {}
N 2200 280 2200 320 {}
N 2200 320 2200 360 {}
N 2200 320 2300 320 {}
N 2300 320 2300 360 {}
N 2200 420 2200 570 {}
N 2300 420 2300 530 {}
N 2540 280 2540 320 {}
N 2540 320 2540 360 {}
N 2540 320 2640 320 {}
N 2640 320 2640 360 {}
N 2540 420 2540 570 {}
N 2640 420 2640 530 {}
N 2880 280 2880 320 {}
N 2880 320 2880 360 {}
N 2880 320 2980 320 {}
N 2980 320 2980 360 {}
N 2880 420 2880 570 {}
N 2980 420 2980 530 {}
N 3220 280 3220 320 {}
N 3220 320 3220 360 {}
N 3220 320 3320 320 {}
N 3320 320 3320 360 {}
N 3220 420 3220 570 {}
N 3320 420 3320 530 {}
N 3560 280 3560 320 {}
N 3560 320 3560 360 {}
N 3560 320 3660 320 {}
N 3660 320 3660 360 {}
N 3560 420 3560 570 {}
N 3660 420 3660 530 {}
N 3900 280 3900 320 {}
N 3900 320 3900 360 {}
N 3900 320 4000 320 {}
N 4000 320 4000 360 {}
N 3900 420 3900 570 {}
N 4000 420 4000 530 {}
N 0 0 220 0 {}
N 220 0 600 0 {}
N 600 0 1860 0 {}
N 1860 0 2200 0 {}
N 2200 0 2540 0 {}
N 2540 0 2880 0 {}
N 2880 0 3220 0 {}
N 3220 0 3560 0 {}
N 3560 0 3900 0 {}
N 100 40 180 40 {}
N 180 40 560 40 {}
N 560 40 1820 40 {}
N 1820 40 2160 40 {}
N 2160 40 2500 40 {}
N 2500 40 2840 40 {}
N 2840 40 3180 40 {}
N 3180 40 3520 40 {}
N 3520 40 3860 40 {}
N 180 180 480 180 {}
N 480 180 560 180 {}
N 560 180 800 180 {}
N 800 180 1140 180 {}
N 1140 180 1480 180 {}
N 1480 180 1820 180 {}
N 1820 180 2160 180 {}
N 2160 180 2500 180 {}
N 2500 180 2840 180 {}
N 2840 180 3180 180 {}
N 3180 180 3520 180 {}
N 3520 180 3860 180 {}
N 0 690 120 690 {}
N 120 690 4080 690 {}
N 840 570 1180 570 {}
N 1180 570 1520 570 {}
N 1520 570 1860 570 {}
N 1860 570 2200 570 {}
N 2200 570 2540 570 {}
N 2540 570 2880 570 {}
N 2880 570 3220 570 {}
N 3220 570 3560 570 {}
N 3560 570 3900 570 {}
N 3900 570 4080 570 {}
N 4080 570 4320 570 {}
N 600 530 940 530 {}
N 940 530 1280 530 {}
N 1280 530 1620 530 {}
N 1620 530 1960 530 {}
N 1960 530 2300 530 {}
N 2300 530 2640 530 {}
N 2640 530 2980 530 {}
N 2980 530 3320 530 {}
N 3320 530 3660 530 {}
N 3660 530 4000 530 {}
N 4000 530 4320 530 {}
