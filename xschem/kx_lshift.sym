v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vddd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=y dir=out}
B 5 77.5 17.5 82.5 22.5 {name=yb dir=out}
T {@name} -55 -80 0 0 0.2 0.2 {}
T {@symname} -45 25 0 0 0.15 0.15 {}
T {vddd} -35 -55 0 0 0.12 0.12 {}
T {vdd} 10 -55 0 0 0.12 0.12 {}
T {vss} -8 45 0 0 0.12 0.12 {}
T {a} -55 -6 0 0 0.12 0.12 {}
T {y} 45 -26 0 0 0.12 0.12 {}
T {yb} 40 14 0 0 0.12 0.12 {}
