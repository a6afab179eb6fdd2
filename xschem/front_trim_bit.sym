v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 0 120 0 120 140 0 140 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=bit dir=in}
L 4 -20 40 0 40 {}
T {bit} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 67.5 -17.5 72.5 {name=trm dir=in}
L 4 -20 70 0 70 {}
T {trm} 5 64 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=trm_b dir=in}
L 4 -20 100 0 100 {}
T {trm_b} 5 94 0 0 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=plate dir=inout}
L 4 60 -20 60 0 {}
T {plate} 54 5 1 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdda dir=inout}
L 4 100 -20 100 0 {}
T {vdda} 94 5 1 0 0.2 0.2 {}
B 5 57.5 157.5 62.5 162.5 {name=vtr dir=inout}
L 4 60 140 60 160 {}
T {vtr} 54 135 3 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vss dir=inout}
L 4 100 140 100 160 {}
T {vss} 94 135 3 1 0.2 0.2 {}
T {bit} 60.0 50.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 60.0 75.0 0 0 0.2 0.2 {hcenter=true}
