v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 0 200 0 200 240 0 240 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=a1o dir=in}
L 4 -20 40 0 40 {}
T {a1o} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vpark dir=out}
L 4 -20 80 0 80 {}
T {vpark} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vcol dir=in}
L 4 -20 120 0 120 {}
T {vcol} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=ib_s dir=in}
L 4 -20 200 0 200 {}
T {ib_s} 5 194 0 0 0.2 0.2 {}
B 5 37.5 -22.5 42.5 -17.5 {name=g dir=out}
L 4 40 -20 40 0 {}
T {g} 34 5 1 0 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=rego dir=in}
L 4 160 -20 160 0 {}
T {rego} 154 5 1 0 0.2 0.2 {}
B 5 217.5 37.5 222.5 42.5 {name=nc dir=inout}
L 4 200 40 220 40 {}
T {nc} 195 34 0 1 0.2 0.2 {}
B 5 217.5 117.5 222.5 122.5 {name=ns dir=inout}
L 4 200 120 220 120 {}
T {ns} 195 114 0 1 0.2 0.2 {}
B 5 37.5 257.5 42.5 262.5 {name=reg dir=in}
L 4 40 240 40 260 {}
T {reg} 34 235 3 1 0.2 0.2 {}
B 5 67.5 257.5 72.5 262.5 {name=reg_b dir=in}
L 4 70 240 70 260 {}
T {reg_b} 64 235 3 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=byp dir=in}
L 4 100 240 100 260 {}
T {byp} 94 235 3 1 0.2 0.2 {}
B 5 127.5 257.5 132.5 262.5 {name=byp_b dir=in}
L 4 130 240 130 260 {}
T {byp_b} 124 235 3 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdda dir=inout}
L 4 100 -20 100 0 {}
T {vdda} 94 5 1 0 0.2 0.2 {}
B 5 167.5 257.5 172.5 262.5 {name=vss dir=inout}
L 4 170 240 170 260 {}
T {vss} 164 235 3 1 0.2 0.2 {}
T {sense and hold} 100.0 100.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 100.0 125.0 0 0 0.2 0.2 {hcenter=true}
