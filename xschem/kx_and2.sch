v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor2 of the complements, y = a and b} -160 -400 0 0 0.3 0.3 {}
T {series pull-up, small
since the gate only
moves with the code} 30 -285 0 0 0.2 0.2 {}
T {series pull-up} 30 -160 0 0 0.2 0.2 {}
T {pull-down, 1 um,
static load} 30 165 0 0 0.2 0.2 {}
T {pull-down, 1 um,
static load} 290 165 0 0 0.2 0.2 {}
T {drives the pmos
gate of one switch} 530 -285 0 0 0.2 0.2 {}
T {half of MPY for
equal drive} 530 205 0 0 0.2 0.2 {}
N -160 -300 20 -300 {}
N 20 -300 140 -300 {}
N 140 -300 520 -300 {}
N 520 -300 640 -300 {}
N -160 300 20 300 {}
N 20 300 140 300 {}
N 140 300 280 300 {}
N 280 300 400 300 {}
N 400 300 520 300 {}
N 520 300 640 300 {}
N -160 -200 -20 -200 {}
N 20 -230 20 -300 {}
N 20 -200 140 -200 {}
N 140 -200 140 -300 {}
N 20 -170 20 -110 {}
N 20 -80 140 -80 {}
N 140 -80 140 -200 {}
N -160 -20 -60 -20 {}
N -60 -80 -60 -20 {}
N -60 -20 -60 120 {}
N -60 -80 -20 -80 {}
N -60 120 -20 120 {}
N 20 -50 20 40 {}
N 20 40 20 90 {}
N 20 40 280 40 {}
N 280 40 360 40 {}
N 360 40 440 40 {}
N 280 40 280 90 {}
N 360 40 360 -40 {}
N 20 150 20 300 {}
N 20 120 140 120 {}
N 140 120 140 300 {}
N 280 150 280 300 {}
N 280 120 400 120 {}
N 400 120 400 300 {}
N 240 120 200 120 {}
N 440 -200 480 -200 {}
N 440 160 480 160 {}
N 440 -200 440 40 {}
N 440 40 440 160 {}
N 520 -230 520 -300 {}
N 520 -200 640 -200 {}
N 640 -200 640 -300 {}
N 520 -170 520 0 {}
N 520 0 520 130 {}
N 520 0 600 0 {}
N 520 190 520 300 {}
N 520 160 640 160 {}
N 640 160 640 300 {}
C {devices/iopin.sym} -160 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -160 -20 0 0 {name=p3 lab=ab}
C {devices/ipin.sym} -160 -200 0 0 {name=p4 lab=bb}
C {devices/opin.sym} 360 -40 0 0 {name=p5 lab=y}
C {devices/opin.sym} 600 0 0 0 {name=p6 lab=yb}
C {devices/lab_pin.sym} 200 120 0 0 {name=l1 sig_type=std_logic lab=bb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=MPB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=MNA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 120 0 0 {name=MNB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=MPY L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 160 0 0 {name=MNY L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
