v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on vddd} -120 -360 0 0 0.3 0.3 {}
T {cross-coupled latch on vdd} 240 -360 0 0 0.3 0.3 {}
T {output inverters} 820 -360 0 0 0.3 0.3 {}
T {0.5 V overdrive at
vddd 1.62 V, ss} 30 -205 0 0 0.2 0.2 {}
T {half the width of
MPI for equal
drive} 30 145 0 0 0.2 0.2 {}
T {weak latch load,
long l so MN2
can flip it} 330 -245 0 0 0.2 0.2 {}
T {must beat MP2
with only 1.62 V
of gate drive} 330 145 0 0 0.2 0.2 {}
T {weak latch load,
long l so MN1
can flip it} 630 -245 0 0 0.2 0.2 {}
T {must beat MP1
with only 1.62 V
of gate drive} 630 145 0 0 0.2 0.2 {}
T {y = a, drives one
decoder input} 930 -245 0 0 0.2 0.2 {}
T {half of MPY for
equal drive} 930 145 0 0 0.2 0.2 {}
T {yb = not a, drives
one decoder input} 1230 -245 0 0 0.2 0.2 {}
T {half of MPYB for
equal drive} 1230 145 0 0 0.2 0.2 {}
N -120 -260 320 -260 {}
N 320 -260 440 -260 {}
N 440 -260 620 -260 {}
N 620 -260 740 -260 {}
N 740 -260 920 -260 {}
N 920 -260 1040 -260 {}
N 1040 -260 1220 -260 {}
N 1220 -260 1340 -260 {}
N -120 -220 20 -220 {}
N 20 -220 140 -220 {}
N -120 260 20 260 {}
N 20 260 140 260 {}
N 140 260 320 260 {}
N 320 260 440 260 {}
N 440 260 620 260 {}
N 620 260 740 260 {}
N 740 260 920 260 {}
N 920 260 1040 260 {}
N 1040 260 1220 260 {}
N 1220 260 1340 260 {}
N -120 0 -60 0 {}
N -60 -100 -60 0 {}
N -60 0 -60 100 {}
N -60 -100 -20 -100 {}
N -60 100 -20 100 {}
N 20 -130 20 -220 {}
N 20 -100 140 -100 {}
N 140 -100 140 -220 {}
N 20 130 20 260 {}
N 20 100 140 100 {}
N 140 100 140 260 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 220 0 {}
N 220 0 220 100 {}
N 220 100 280 100 {}
N 320 -130 320 -260 {}
N 320 -100 440 -100 {}
N 440 -100 440 -260 {}
N 320 130 320 260 {}
N 320 100 440 100 {}
N 440 100 440 260 {}
N 320 -70 320 -40 {}
N 320 -40 320 40 {}
N 320 40 320 70 {}
N 280 -100 260 -100 {}
N 260 -100 260 -20 {}
N 260 -20 620 -20 {}
N 620 -130 620 -260 {}
N 620 -100 740 -100 {}
N 740 -100 740 -260 {}
N 620 130 620 260 {}
N 620 100 740 100 {}
N 740 100 740 260 {}
N 620 -70 620 -20 {}
N 620 -20 620 20 {}
N 620 20 620 70 {}
N 580 -100 520 -100 {}
N 520 -100 520 -40 {}
N 520 -40 320 -40 {}
N 580 100 540 100 {}
N 620 20 840 20 {}
N 840 -100 840 20 {}
N 840 20 840 100 {}
N 840 -100 880 -100 {}
N 840 100 880 100 {}
N 920 -130 920 -260 {}
N 920 -100 1040 -100 {}
N 1040 -100 1040 -260 {}
N 920 130 920 260 {}
N 920 100 1040 100 {}
N 1040 100 1040 260 {}
N 920 -70 920 0 {}
N 920 0 920 70 {}
N 920 0 980 0 {}
N 320 40 1140 40 {}
N 1140 -100 1140 40 {}
N 1140 40 1140 100 {}
N 1140 -100 1180 -100 {}
N 1140 100 1180 100 {}
N 1220 -130 1220 -260 {}
N 1220 -100 1340 -100 {}
N 1340 -100 1340 -260 {}
N 1220 130 1220 260 {}
N 1220 100 1340 100 {}
N 1340 100 1340 260 {}
N 1220 -70 1220 0 {}
N 1220 0 1220 70 {}
N 1220 0 1280 0 {}
C {devices/iopin.sym} -120 -260 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -120 -220 0 1 {name=p2 lab=vddd}
C {devices/iopin.sym} -120 260 0 1 {name=p3 lab=vss}
C {devices/ipin.sym} -120 0 0 0 {name=p4 lab=a}
C {devices/opin.sym} 980 0 0 0 {name=p5 lab=y}
C {devices/opin.sym} 1280 0 0 0 {name=p6 lab=yb}
C {devices/lab_pin.sym} 540 100 0 0 {name=l1 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MPI L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNI L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MP2 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MP1 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -100 0 0 {name=MPY L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=MNY L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -100 0 0 {name=MPYB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MNYB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
