v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=v2 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=x dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=dp dir=out}
B 5 77.5 37.5 82.5 42.5 {name=dn dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=ibn dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=ibp dir=in}
T {@name} -55 -100 0 0 0.2 0.2 {}
T {@symname} -45 -10 0 0 0.15 0.15 {}
T {vdd} -8 -75 0 0 0.12 0.12 {}
T {vss} -8 65 0 0 0.12 0.12 {}
T {v2} -55 -46 0 0 0.12 0.12 {}
T {x} 45 -6 0 0 0.12 0.12 {}
T {dp} 40 -46 0 0 0.12 0.12 {}
T {dn} 40 34 0 0 0.12 0.12 {}
T {ibn} -55 14 0 0 0.12 0.12 {}
T {ibp} -55 54 0 0 0.12 0.12 {}
