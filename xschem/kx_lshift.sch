v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=a}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=y}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=yb}
T {input inverter on vddd} 400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPI L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vddd}
T {pulls ab up with 0.5 V vov at 1.62 V ss} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=MNI L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pulls ab down} 700 40 0 0 0.2 0.2 {}
T {cross-coupled stage} 400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 400 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {must beat mp1 with only 1.62 V gate drive} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 400 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 370 0 0 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 640 400 0 0 {name=l14 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 680 430 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {must beat mp2 with only 1.62 V gate drive} 700 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 400 0 0 {name=MP1 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 370 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 400 0 0 {name=l18 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 940 430 0 0 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 940 400 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {weak latch device, long l} 960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 400 0 0 {name=MP2 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l23 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {weak latch device, long l} 1220 440 0 0 0.2 0.2 {}
T {output inverters on vdd} 400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=MPY L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 830 0 0 {name=l27 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 420 800 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {y = a, drives a decoder input} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 800 0 0 {name=MNY L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 770 0 0 {name=l29 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 640 800 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 680 830 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 800 0 0 {name=l32 sig_type=std_logic lab=vss}
T {y pull-down} 700 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 800 0 0 {name=MPYB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 770 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 800 0 0 {name=l34 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 940 830 0 0 {name=l35 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 940 800 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {yb = not a} 960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 800 0 0 {name=MNYB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l37 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1160 800 0 0 {name=l38 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l40 sig_type=std_logic lab=vss}
T {yb pull-down} 1220 840 0 0 0.2 0.2 {}
