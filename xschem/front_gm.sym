v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 0 160 0 160 200 0 200 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=gmin dir=in}
L 4 -20 40 0 40 {}
T {gmin} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=rf dir=in}
L 4 -20 80 0 80 {}
T {rf} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=ib_gm dir=in}
L 4 -20 120 0 120 {}
T {ib_gm} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=gm_c_b dir=in}
L 4 -20 160 0 160 {}
T {gm_c_b} 5 154 0 0 0.2 0.2 {}
B 5 -22.5 177.5 -17.5 182.5 {name=gm_m_b dir=in}
L 4 -20 180 0 180 {}
T {gm_m_b} 5 174 0 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=gmo dir=out}
L 4 160 40 180 40 {}
T {gmo} 155 34 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vdda dir=inout}
L 4 80 -20 80 0 {}
T {vdda} 74 5 1 0 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=vss dir=inout}
L 4 80 200 80 220 {}
T {vss} 74 195 3 1 0.2 0.2 {}
T {Gm} 80.0 80.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 80.0 105.0 0 0 0.2 0.2 {hcenter=true}
