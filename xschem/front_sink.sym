v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 0 160 0 160 160 0 160 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=cb dir=inout}
L 4 -20 40 0 40 {}
T {cb} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=ib_s dir=in}
L 4 -20 80 0 80 {}
T {ib_s} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 107.5 -17.5 112.5 {name=cbpre dir=in}
L 4 -20 110 0 110 {}
T {cbpre} 5 104 0 0 0.2 0.2 {}
B 5 -22.5 127.5 -17.5 132.5 {name=cbpre_b dir=in}
L 4 -20 130 0 130 {}
T {cbpre_b} 5 124 0 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=nc dir=inout}
L 4 160 40 180 40 {}
T {nc} 155 34 0 1 0.2 0.2 {}
B 5 177.5 77.5 182.5 82.5 {name=kcg dir=out}
L 4 160 80 180 80 {}
T {kcg} 155 74 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vdda dir=inout}
L 4 80 -20 80 0 {}
T {vdda} 74 5 1 0 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=vss dir=inout}
L 4 80 160 80 180 {}
T {vss} 74 155 3 1 0.2 0.2 {}
T {sink} 80.0 60.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 80.0 85.0 0 0 0.2 0.2 {hcenter=true}
