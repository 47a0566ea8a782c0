v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=b}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=body}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MN L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=body}
T {560 ohm with the pmos at 1.73 V, 3.0 V ss 0 c; body at vrx} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 0 0 0 {name=MP L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=body}
T {pmos half of the switch, n-well at vrx} 700 40 0 0 0.2 0.2 {}
