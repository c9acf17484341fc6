v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 140 0 {}
L 4 0 140 140 140 {}
L 4 0 0 0 140 {}
L 4 140 0 140 140 {}
B 5 -22.5 17.5 -17.5 22.5 {name=z dir=in}
B 5 157.5 17.5 162.5 22.5 {name=ref dir=inout}
B 5 157.5 37.5 162.5 42.5 {name=s dir=out}
B 5 -22.5 37.5 -17.5 42.5 {name=ibias dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=bp dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=vc dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=hi dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=hi_b dir=in}
B 5 157.5 57.5 162.5 62.5 {name=vdd dir=inout}
B 5 157.5 77.5 162.5 82.5 {name=vss dir=inout}
L 4 -20 20 0 20 {}
T {z} 5 14 0 0 0.2 0.2 {}
L 4 140 20 160 20 {}
T {ref} 135 14 0 1 0.2 0.2 {}
L 4 140 40 160 40 {}
T {s} 135 34 0 1 0.2 0.2 {}
L 4 -20 40 0 40 {}
T {ibias} 5 34 0 0 0.2 0.2 {}
L 4 -20 60 0 60 {}
T {bp} 5 54 0 0 0.2 0.2 {}
L 4 -20 80 0 80 {}
T {vc} 5 74 0 0 0.2 0.2 {}
L 4 -20 100 0 100 {}
T {hi} 5 94 0 0 0.2 0.2 {}
L 4 -20 120 0 120 {}
T {hi_b} 5 114 0 0 0.2 0.2 {}
L 4 140 60 160 60 {}
T {vdd} 135 54 0 1 0.2 0.2 {}
L 4 140 80 160 80 {}
T {vss} 135 74 0 1 0.2 0.2 {}
T {@symname} 0 145 0 0 0.25 0.25 {}
T {@name} 0 -20 0 0 0.25 0.25 {}
