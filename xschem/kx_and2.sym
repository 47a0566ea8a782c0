v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ab dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=bb dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=y dir=out}
B 5 57.5 17.5 62.5 22.5 {name=yb dir=out}
T {@name} -35 -60 0 0 0.2 0.2 {}
T {@symname} -35 -5 0 0 0.15 0.15 {}
T {ab} -35 -28 0 0 0.12 0.12 {}
T {bb} -35 12 0 0 0.12 0.12 {}
T {y} 28 -28 0 0 0.12 0.12 {}
T {yb} 22 12 0 0 0.12 0.12 {}
