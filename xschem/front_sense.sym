v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 0 200 0 200 380 0 380 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=a1o dir=in}
L 4 -20 40 0 40 {}
T {a1o} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=sg dir=out}
L 4 -20 80 0 80 {}
T {sg} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=ib_s dir=in}
L 4 -20 120 0 120 {}
T {ib_s} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 147.5 -17.5 152.5 {name=rego dir=in}
L 4 -20 150 0 150 {}
T {rego} 5 144 0 0 0.2 0.2 {}
B 5 -22.5 167.5 -17.5 172.5 {name=reg dir=in}
L 4 -20 170 0 170 {}
T {reg} 5 164 0 0 0.2 0.2 {}
B 5 -22.5 187.5 -17.5 192.5 {name=reg_b dir=in}
L 4 -20 190 0 190 {}
T {reg_b} 5 184 0 0 0.2 0.2 {}
B 5 -22.5 207.5 -17.5 212.5 {name=byp dir=in}
L 4 -20 210 0 210 {}
T {byp} 5 204 0 0 0.2 0.2 {}
B 5 -22.5 227.5 -17.5 232.5 {name=byp_b dir=in}
L 4 -20 230 0 230 {}
T {byp_b} 5 224 0 0 0.2 0.2 {}
B 5 -22.5 247.5 -17.5 252.5 {name=park dir=in}
L 4 -20 250 0 250 {}
T {park} 5 244 0 0 0.2 0.2 {}
B 5 -22.5 267.5 -17.5 272.5 {name=park_b dir=in}
L 4 -20 270 0 270 {}
T {park_b} 5 264 0 0 0.2 0.2 {}
B 5 -22.5 287.5 -17.5 292.5 {name=sense dir=in}
L 4 -20 290 0 290 {}
T {sense} 5 284 0 0 0.2 0.2 {}
B 5 -22.5 307.5 -17.5 312.5 {name=sense_b dir=in}
L 4 -20 310 0 310 {}
T {sense_b} 5 304 0 0 0.2 0.2 {}
B 5 -22.5 327.5 -17.5 332.5 {name=cbpre dir=in}
L 4 -20 330 0 330 {}
T {cbpre} 5 324 0 0 0.2 0.2 {}
B 5 -22.5 347.5 -17.5 352.5 {name=cbpre_b dir=in}
L 4 -20 350 0 350 {}
T {cbpre_b} 5 344 0 0 0.2 0.2 {}
B 5 -22.5 367.5 -17.5 372.5 {name=upper dir=in}
L 4 -20 370 0 370 {}
T {upper} 5 364 0 0 0.2 0.2 {}
B 5 217.5 37.5 222.5 42.5 {name=nc dir=inout}
L 4 200 40 220 40 {}
T {nc} 195 34 0 1 0.2 0.2 {}
B 5 217.5 117.5 222.5 122.5 {name=ns dir=inout}
L 4 200 120 220 120 {}
T {ns} 195 114 0 1 0.2 0.2 {}
B 5 217.5 197.5 222.5 202.5 {name=g dir=out}
L 4 200 200 220 200 {}
T {g} 195 194 0 1 0.2 0.2 {}
B 5 217.5 277.5 222.5 282.5 {name=mbg dir=out}
L 4 200 280 220 280 {}
T {mbg} 195 274 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdda dir=inout}
L 4 100 -20 100 0 {}
T {vdda} 94 5 1 0 0.2 0.2 {}
B 5 97.5 397.5 102.5 402.5 {name=vss dir=inout}
L 4 100 380 100 400 {}
T {vss} 94 375 3 1 0.2 0.2 {}
T {sense and hold} 100.0 52.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 100.0 80.0 0 0 0.2 0.2 {hcenter=true}
