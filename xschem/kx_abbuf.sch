v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=v2}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=x}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=dp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=dn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=ibn}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=ibp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M1 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 10 uA reference} -60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=M2 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l5 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 280 400 0 0 {name=l6 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 320 370 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {bias diode, 10 uA reference} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=M3 L=1 W=25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l9 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l10 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 620 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {follower sink, 2.5x} 540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=M4 L=1 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l13 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 880 400 0 0 {name=l14 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 920 370 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {follower source, 2.5x, wide for 0.15 V headroom} 840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=M11 L=0.5 W=16.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l18 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l19 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l20 sig_type=std_logic lab=gp}
T {replica of M14, one tenth} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=M12 L=0.5 W=33 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l22 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l23 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l24 sig_type=std_logic lab=gn}
T {replica of M15, one tenth} 1440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=M14 L=0.5 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l25 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l26 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l28 sig_type=std_logic lab=x}
T {650 uA with gate below vdd - 0.15 V, deep n-well} 1740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 400 0 0 {name=M15 L=0.5 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l29 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l30 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l32 sig_type=std_logic lab=x}
T {650 uA with gate above 0.15 V, own n-well} 2040 460 0 0 0.2 0.2 {}
