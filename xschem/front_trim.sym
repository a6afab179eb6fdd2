v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 0 160 0 160 320 0 320 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=ib_s dir=in}
L 4 -20 40 0 40 {}
T {ib_s} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=ref dir=in}
L 4 -20 80 0 80 {}
T {ref} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 107.5 -17.5 112.5 {name=ref_b dir=in}
L 4 -20 110 0 110 {}
T {ref_b} 5 104 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=trm dir=in}
L 4 -20 140 0 140 {}
T {trm} 5 134 0 0 0.2 0.2 {}
B 5 -22.5 167.5 -17.5 172.5 {name=trm_b dir=in}
L 4 -20 170 0 170 {}
T {trm_b} 5 164 0 0 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=trim0 dir=in}
L 4 -20 200 0 200 {}
T {trim0} 5 194 0 0 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=trim1 dir=in}
L 4 -20 220 0 220 {}
T {trim1} 5 214 0 0 0.2 0.2 {}
B 5 -22.5 237.5 -17.5 242.5 {name=trim2 dir=in}
L 4 -20 240 0 240 {}
T {trim2} 5 234 0 0 0.2 0.2 {}
B 5 -22.5 257.5 -17.5 262.5 {name=trim3 dir=in}
L 4 -20 260 0 260 {}
T {trim3} 5 254 0 0 0.2 0.2 {}
B 5 -22.5 277.5 -17.5 282.5 {name=trim4 dir=in}
L 4 -20 280 0 280 {}
T {trim4} 5 274 0 0 0.2 0.2 {}
B 5 -22.5 297.5 -17.5 302.5 {name=trim5 dir=in}
L 4 -20 300 0 300 {}
T {trim5} 5 294 0 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=rf dir=out}
L 4 160 40 180 40 {}
T {rf} 155 34 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vdda dir=inout}
L 4 80 -20 80 0 {}
T {vdda} 74 5 1 0 0.2 0.2 {}
B 5 77.5 337.5 82.5 342.5 {name=vss dir=inout}
L 4 80 320 80 340 {}
T {vss} 74 315 3 1 0.2 0.2 {}
T {trim and
reference} 80.0 132.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 80.0 173.0 0 0 0.2 0.2 {hcenter=true}
