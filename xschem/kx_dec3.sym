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
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a[0..2] dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ab[0..2] dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y[0..7] dir=out}
T {@name} -55 -80 0 0 0.2 0.2 {}
T {@symname} -45 30 0 0 0.15 0.15 {}
T {vdd} -8 -55 0 0 0.12 0.12 {}
T {vss} -8 45 0 0 0.12 0.12 {}
T {a[0..2]} -55 -26 0 0 0.12 0.12 {}
T {ab[0..2]} -55 14 0 0 0.12 0.12 {}
T {y[0..7]} 20 -6 0 0 0.12 0.12 {}
