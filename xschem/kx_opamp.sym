v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 -80 80 -60 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vcm dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=sense dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=bottom dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=v2 dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=ibn dir=in}
T {@name} -55 -120 0 0 0.2 0.2 {}
T {@symname} -45 -20 0 0 0.15 0.15 {}
T {vdd} -8 -95 0 0 0.12 0.12 {}
T {vss} -8 85 0 0 0.12 0.12 {}
T {inp} -55 -86 0 0 0.12 0.12 {}
T {vcm} -55 -46 0 0 0.12 0.12 {}
T {sense} -55 -6 0 0 0.12 0.12 {}
T {bottom} -55 34 0 0 0.12 0.12 {}
T {v2} 40 -6 0 0 0.12 0.12 {}
T {ibn} -55 74 0 0 0.12 0.12 {}
