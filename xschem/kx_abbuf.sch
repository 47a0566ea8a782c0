v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -200 -480 0 0 0.3 0.3 {}
T {input followers and output pair, class-AB diamond} 300 -480 0 0 0.3 0.3 {}
T {deep n-wells tied to vdd, their junction diodes
belong to the level above, where LVS does not
compare them} 300 -455 0 0 0.2 0.2 {}
T {bias diode for the
10 uA ibp reference} 30 -385 0 0 0.2 0.2 {}
T {bias diode for the
10 uA ibn reference} 30 245 0 0 0.2 0.2 {}
T {0.11 of M14, sets
the 150 uA idle, own
p-well in deep n-well} 430 -400 0 0 0.2 0.2 {}
T {follower sink,
2.5x the reference} 430 245 0 0 0.2 0.2 {}
T {650 uA with gate below
vdd - 0.15 V, own p-well
at x in deep n-well} 850 -390 0 0 0.2 0.2 {}
T {650 uA with gate above
vss + 0.15 V, own n-well
at x} 850 320 0 0 0.2 0.2 {}
T {follower source,
2.5x, wide for
0.15 V headroom} 1230 -385 0 0 0.2 0.2 {}
T {0.11 of M15, so the
idle in M15 follows,
own n-well at gn} 1230 245 0 0 0.2 0.2 {}
N -200 -400 20 -400 {}
N 20 -400 140 -400 {}
N 140 -400 420 -400 {}
N 420 -400 1220 -400 {}
N 1220 -400 1340 -400 {}
N -200 400 20 400 {}
N 20 400 140 400 {}
N 140 400 420 400 {}
N 420 400 540 400 {}
N 540 400 1220 400 {}
N 20 -230 20 -400 {}
N 20 -200 140 -200 {}
N 140 -200 140 -400 {}
N 20 -170 20 -120 {}
N 20 -120 -40 -120 {}
N -40 -120 -40 -200 {}
N -40 -200 -20 -200 {}
N -200 -120 -40 -120 {}
N 20 230 20 400 {}
N 20 200 140 200 {}
N 140 200 140 400 {}
N 20 170 20 120 {}
N -40 120 20 120 {}
N -40 120 -40 200 {}
N -40 200 -20 200 {}
N -200 120 -40 120 {}
N 20 120 340 120 {}
N 340 120 340 200 {}
N 340 200 380 200 {}
N -200 0 300 0 {}
N 300 0 300 -200 {}
N 300 -200 380 -200 {}
N 420 -230 420 -400 {}
N 420 -200 540 -200 {}
N 540 -200 540 -100 {}
N 540 -100 420 -100 {}
N 420 -170 420 -100 {}
N 420 -100 420 60 {}
N 420 60 420 170 {}
N 420 230 420 400 {}
N 420 200 540 200 {}
N 540 200 540 400 {}
N 420 60 520 60 {}
N 520 60 640 60 {}
N 640 60 640 200 {}
N 640 200 780 200 {}
N 820 -230 820 -300 {}
N 820 -170 820 -100 {}
N 820 -100 820 0 {}
N 820 0 820 100 {}
N 820 100 820 170 {}
N 820 -200 700 -200 {}
N 700 -200 700 -100 {}
N 700 -100 820 -100 {}
N 820 200 940 200 {}
N 940 200 940 100 {}
N 940 100 820 100 {}
N 820 0 700 0 {}
N 700 0 620 0 {}
N 820 230 820 300 {}
N 1220 -230 1220 -400 {}
N 1220 -200 1340 -200 {}
N 1340 -200 1340 -400 {}
N 1180 -200 1140 -200 {}
N 1220 -170 1220 -100 {}
N 1220 -100 1220 100 {}
N 1220 100 1220 170 {}
N 1220 -100 1060 -100 {}
N 1060 -100 900 -100 {}
N 900 -100 900 -200 {}
N 900 -200 860 -200 {}
N 1220 200 1340 200 {}
N 1340 200 1340 100 {}
N 1340 100 1220 100 {}
N 1220 230 1220 400 {}
N 1180 200 1140 200 {}
C {devices/iopin.sym} -200 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=v2}
C {devices/iopin.sym} 620 0 0 1 {name=p4 lab=x}
C {devices/opin.sym} 820 -300 0 0 {name=p5 lab=dp}
C {devices/opin.sym} 820 300 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -200 120 0 0 {name=p7 lab=ibn}
C {devices/ipin.sym} -200 -120 0 0 {name=p8 lab=ibp}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l1 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l2 sig_type=std_logic lab=v2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M2 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M1 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=M11 L=0.5 W=16.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M3 L=1 W=25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -200 0 1 {name=M14 L=0.5 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=M15 L=0.5 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M4 L=1 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=M12 L=0.5 W=33 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 60 0 0 {name=l6 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l7 sig_type=std_logic lab=gn}
