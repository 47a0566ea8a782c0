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
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 20 60 20 {}
L 4 0 40 0 60 {}
L 4 0 -60 0 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=b dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=en dir=in}
B 5 57.5 17.5 62.5 22.5 {name=enb dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=pw dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=nw dir=inout}
T {@name} 5 -60 0 0 0.2 0.2 {}
T {@symname} -35 -10 0 0 0.15 0.15 {}
T {a} -35 -28 0 0 0.12 0.12 {}
T {b} 25 -28 0 0 0.12 0.12 {}
T {en} -35 12 0 0 0.12 0.12 {}
T {enb} 15 12 0 0 0.12 0.12 {}
T {pw} -6 28 0 0 0.12 0.12 {}
T {nw} -6 -38 0 0 0.12 0.12 {}
