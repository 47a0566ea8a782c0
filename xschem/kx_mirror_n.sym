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
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 -100 60 -80 60 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=dn dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=gcn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=a dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vrefn dir=out}
B 5 97.5 57.5 102.5 62.5 {name=fbg dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ibn_ref dir=inout}
T {@name} 85 -125 0 0 0.2 0.2 {}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {vss} 5 85 0 0 0.12 0.12 {}
T {dn} -75 -67 0 0 0.12 0.12 {}
T {gn} -75 -27 0 0 0.12 0.12 {}
T {gcn} -75 13 0 0 0.12 0.12 {}
T {ibn_ref} -75 53 0 0 0.12 0.12 {}
T {out} 75 -67 0 1 0.12 0.12 {}
T {a} 75 -27 0 1 0.12 0.12 {}
T {vrefn} 75 13 0 1 0.12 0.12 {}
T {fbg} 75 53 0 1 0.12 0.12 {}
