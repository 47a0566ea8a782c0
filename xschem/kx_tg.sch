v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos half in the isolated p-well,
637 ohm with MP at 1.73 V,
ss, 3.0 V, 0 C} -220 130 0 0 0.2 0.2 {}
T {pmos half in the n-well,
b on the inner strips
of both halves} 450 30 0 0 0.2 0.2 {}
N -200 -100 20 -100 {}
N 20 -100 380 -100 {}
N 20 -100 20 -30 {}
N 380 -100 380 -30 {}
N 20 30 20 100 {}
N 20 100 380 100 {}
N 380 30 380 100 {}
N 380 100 600 100 {}
N 20 0 120 0 {}
N 300 0 380 0 {}
N -200 0 -20 0 {}
N 420 0 600 0 {}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 600 100 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 600 0 0 1 {name=p4 lab=enb}
C {devices/iopin.sym} 120 0 0 0 {name=p5 lab=pw}
C {devices/iopin.sym} 300 0 0 1 {name=p6 lab=nw}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 2 1 {name=MN L=0.5 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 1 {name=MP L=0.5 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
