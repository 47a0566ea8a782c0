v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 60 -80 60 {}
L 4 80 60 100 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=dp dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=gc dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=bp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vrefp dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=ibp_ref dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=ibp_pre dir=inout}
T {@name} 85 -125 0 0 0.2 0.2 {}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.12 0.12 {}
T {vss} 5 85 0 0 0.12 0.12 {}
T {dp} -75 -67 0 0 0.12 0.12 {}
T {gp} -75 -27 0 0 0.12 0.12 {}
T {gc} -75 13 0 0 0.12 0.12 {}
T {ibp_ref} -75 53 0 0 0.12 0.12 {}
T {out} 75 -67 0 1 0.12 0.12 {}
T {bp} 75 -27 0 1 0.12 0.12 {}
T {vrefp} 75 13 0 1 0.12 0.12 {}
T {ibp_pre} 75 53 0 1 0.12 0.12 {}
