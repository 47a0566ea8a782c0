v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 7 -100 0 -80 0 {}
L 7 -100 60 -80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=x dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vrx dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=sense dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=bottom dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=sel_hi[0..7] dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=sel_lo[0..7] dir=in}
T {@name} -75 -100 0 0 0.2 0.2 {}
T {@symname} -70 15 0 0 0.15 0.15 {}
T {vdd} -8 -75 0 0 0.12 0.12 {}
T {vss} -8 65 0 0 0.12 0.12 {}
T {x} -75 -46 0 0 0.12 0.12 {}
T {vrx} -75 34 0 0 0.12 0.12 {}
T {sense} 45 -46 0 0 0.12 0.12 {}
T {bottom} 40 -6 0 0 0.12 0.12 {}
T {sel_hi[0..7]} -75 -6 0 0 0.12 0.12 {}
T {sel_lo[0..7]} -75 54 0 0 0.12 0.12 {}
