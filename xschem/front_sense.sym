v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 0 200 0 200 300 0 300 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=a1o dir=in}
L 4 -20 40 0 40 {}
T {a1o} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vpark dir=out}
L 4 -20 80 0 80 {}
T {vpark} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vcol dir=in}
L 4 -20 120 0 120 {}
T {vcol} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=ib_s dir=in}
L 4 -20 160 0 160 {}
T {ib_s} 5 154 0 0 0.2 0.2 {}
B 5 -22.5 187.5 -17.5 192.5 {name=rego dir=in}
L 4 -20 190 0 190 {}
T {rego} 5 184 0 0 0.2 0.2 {}
B 5 -22.5 207.5 -17.5 212.5 {name=reg dir=in}
L 4 -20 210 0 210 {}
T {reg} 5 204 0 0 0.2 0.2 {}
B 5 -22.5 227.5 -17.5 232.5 {name=reg_b dir=in}
L 4 -20 230 0 230 {}
T {reg_b} 5 224 0 0 0.2 0.2 {}
B 5 -22.5 247.5 -17.5 252.5 {name=byp dir=in}
L 4 -20 250 0 250 {}
T {byp} 5 244 0 0 0.2 0.2 {}
B 5 -22.5 267.5 -17.5 272.5 {name=byp_b dir=in}
L 4 -20 270 0 270 {}
T {byp_b} 5 264 0 0 0.2 0.2 {}
B 5 217.5 37.5 222.5 42.5 {name=nc dir=inout}
L 4 200 40 220 40 {}
T {nc} 195 34 0 1 0.2 0.2 {}
B 5 217.5 117.5 222.5 122.5 {name=ns dir=inout}
L 4 200 120 220 120 {}
T {ns} 195 114 0 1 0.2 0.2 {}
B 5 217.5 197.5 222.5 202.5 {name=g dir=out}
L 4 200 200 220 200 {}
T {g} 195 194 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdda dir=inout}
L 4 100 -20 100 0 {}
T {vdda} 94 5 1 0 0.2 0.2 {}
B 5 97.5 317.5 102.5 322.5 {name=vss dir=inout}
L 4 100 300 100 320 {}
T {vss} 94 295 3 1 0.2 0.2 {}
T {sense and hold} 100.0 130.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 100.0 155.0 0 0 0.2 0.2 {hcenter=true}
