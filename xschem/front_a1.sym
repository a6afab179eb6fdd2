v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 0 160 0 160 240 0 240 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=vcol dir=in}
L 4 -20 40 0 40 {}
T {vcol} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=ncs dir=in}
L 4 -20 80 0 80 {}
T {ncs} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=ib_a1 dir=in}
L 4 -20 120 0 120 {}
T {ib_a1} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=sense dir=in}
L 4 -20 160 0 160 {}
T {sense} 5 154 0 0 0.2 0.2 {}
B 5 -22.5 187.5 -17.5 192.5 {name=sense_b dir=in}
L 4 -20 190 0 190 {}
T {sense_b} 5 184 0 0 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=park dir=in}
L 4 -20 220 0 220 {}
T {park} 5 214 0 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=a1o dir=out}
L 4 160 40 180 40 {}
T {a1o} 155 34 0 1 0.2 0.2 {}
B 5 177.5 77.5 182.5 82.5 {name=sg dir=in}
L 4 160 80 180 80 {}
T {sg} 155 74 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vdda dir=inout}
L 4 80 -20 80 0 {}
T {vdda} 74 5 1 0 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=vss dir=inout}
L 4 80 240 80 260 {}
T {vss} 74 235 3 1 0.2 0.2 {}
T {A1} 80.0 100.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 80.0 125.0 0 0 0.2 0.2 {hcenter=true}
