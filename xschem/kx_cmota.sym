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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=out dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcm dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=fbg dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=a dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ibn dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=ibp dir=inout}
T {@name} 5 -95 0 0 0.2 0.2 {}
T {@symname} -35 -5 0 0 0.15 0.15 {}
T {vdd} 4 -56 0 0 0.12 0.12 {}
T {vss} 4 44 0 0 0.12 0.12 {}
T {out} -55 -48 0 0 0.12 0.12 {}
T {vcm} -55 -28 0 0 0.12 0.12 {}
T {ibn} -55 12 0 0 0.12 0.12 {}
T {ibp} -55 32 0 0 0.12 0.12 {}
T {fbg} 35 -28 0 0 0.12 0.12 {}
T {a} 45 12 0 0 0.12 0.12 {}
