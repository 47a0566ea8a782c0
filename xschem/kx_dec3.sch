v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=a0}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=a1}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=a2}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=ab0}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=ab1}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=ab2}
C {devices/iopin.sym} 0 360 0 0 {name=p9 lab=y0}
C {devices/iopin.sym} 0 400 0 0 {name=p10 lab=y1}
C {devices/iopin.sym} 0 440 0 0 {name=p11 lab=y2}
C {devices/iopin.sym} 0 480 0 0 {name=p12 lab=y3}
C {devices/iopin.sym} 0 520 0 0 {name=p13 lab=y4}
C {devices/iopin.sym} 0 560 0 0 {name=p14 lab=y5}
C {devices/iopin.sym} 0 600 0 0 {name=p15 lab=y6}
C {devices/iopin.sym} 0 640 0 0 {name=p16 lab=y7}
T {output 0} 400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MN0A L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l1 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 420 230 0 0 {name=l3 sig_type=std_logic lab=s0a}
C {devices/lab_pin.sym} 420 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {nand3 stack, top} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 200 0 0 {name=MN0B L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l5 sig_type=std_logic lab=s0a}
C {devices/lab_pin.sym} 640 200 0 0 {name=l6 sig_type=std_logic lab=ab1}
C {devices/lab_pin.sym} 680 230 0 0 {name=l7 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 680 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {nand3 stack, three in series} 700 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 200 0 0 {name=MN0C L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l9 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 900 200 0 0 {name=l10 sig_type=std_logic lab=ab0}
C {devices/lab_pin.sym} 940 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {nand3 stack, bottom} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 200 0 0 {name=MP0A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l14 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l15 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1220 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 200 0 0 {name=MP0B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l18 sig_type=std_logic lab=ab1}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l19 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 200 0 0 {name=MP0C L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 sig_type=std_logic lab=ab0}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l23 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 200 0 0 {name=MPY0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l26 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l27 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {drives 8 switch gates and an inverter} 2000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 200 0 0 {name=MNY0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l29 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l30 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {output pull-down} 2260 240 0 0 0.2 0.2 {}
T {output 1} 400 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MN1A L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l33 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 420 630 0 0 {name=l35 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 420 600 0 0 {name=l36 sig_type=std_logic lab=vss}
T {nand3 stack, top} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 600 0 0 {name=MN1B L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 0 {name=l37 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 640 600 0 0 {name=l38 sig_type=std_logic lab=ab1}
C {devices/lab_pin.sym} 680 630 0 0 {name=l39 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 680 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {nand3 stack, three in series} 700 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 600 0 0 {name=MN1C L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 570 0 0 {name=l41 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 900 600 0 0 {name=l42 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 940 630 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {nand3 stack, bottom} 960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 600 0 0 {name=MP1A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l46 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l47 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1220 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 600 0 0 {name=MP1B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l50 sig_type=std_logic lab=ab1}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l51 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 600 0 0 {name=MP1C L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l54 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l55 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 600 0 0 {name=MPY1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l58 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 1980 630 0 0 {name=l59 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {drives 8 switch gates and an inverter} 2000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 600 0 0 {name=MNY1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 570 0 0 {name=l61 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 2200 600 0 0 {name=l62 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 2240 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {output pull-down} 2260 640 0 0 0.2 0.2 {}
T {output 2} 400 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1000 0 0 {name=MN2A L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l65 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l66 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l67 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l68 sig_type=std_logic lab=vss}
T {nand3 stack, top} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1000 0 0 {name=MN2B L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 970 0 0 {name=l69 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l70 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 680 1030 0 0 {name=l71 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l72 sig_type=std_logic lab=vss}
T {nand3 stack, three in series} 700 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1000 0 0 {name=MN2C L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 970 0 0 {name=l73 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l74 sig_type=std_logic lab=ab0}
C {devices/lab_pin.sym} 940 1030 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l76 sig_type=std_logic lab=vss}
T {nand3 stack, bottom} 960 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 1000 0 0 {name=MP2A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l78 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l79 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1220 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1000 0 0 {name=MP2B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l82 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l83 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1000 0 0 {name=MP2C L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l86 sig_type=std_logic lab=ab0}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l87 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1740 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 1000 0 0 {name=MPY2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 970 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1000 0 0 {name=l90 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 1980 1030 0 0 {name=l91 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {drives 8 switch gates and an inverter} 2000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 1000 0 0 {name=MNY2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 970 0 0 {name=l93 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l94 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 2240 1030 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 1000 0 0 {name=l96 sig_type=std_logic lab=vss}
T {output pull-down} 2260 1040 0 0 0.2 0.2 {}
T {output 3} 400 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=MN3A L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l97 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l98 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l99 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l100 sig_type=std_logic lab=vss}
T {nand3 stack, top} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1400 0 0 {name=MN3B L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 1370 0 0 {name=l101 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 640 1400 0 0 {name=l102 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 680 1430 0 0 {name=l103 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l104 sig_type=std_logic lab=vss}
T {nand3 stack, three in series} 700 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1400 0 0 {name=MN3C L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 1370 0 0 {name=l105 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 900 1400 0 0 {name=l106 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 940 1430 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l108 sig_type=std_logic lab=vss}
T {nand3 stack, bottom} 960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 1400 0 0 {name=MP3A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l110 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l111 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1220 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1400 0 0 {name=MP3B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l114 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1460 1430 0 0 {name=l115 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1400 0 0 {name=MP3C L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1370 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l118 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1720 1430 0 0 {name=l119 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 1720 1400 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1740 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 1400 0 0 {name=MPY3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1370 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1400 0 0 {name=l122 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 1980 1430 0 0 {name=l123 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {drives 8 switch gates and an inverter} 2000 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 1400 0 0 {name=MNY3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1370 0 0 {name=l125 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 2200 1400 0 0 {name=l126 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 2240 1430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 1400 0 0 {name=l128 sig_type=std_logic lab=vss}
T {output pull-down} 2260 1440 0 0 0.2 0.2 {}
T {output 4} 400 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MN4A L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l129 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l130 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l131 sig_type=std_logic lab=s4a}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l132 sig_type=std_logic lab=vss}
T {nand3 stack, top} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1800 0 0 {name=MN4B L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 1770 0 0 {name=l133 sig_type=std_logic lab=s4a}
C {devices/lab_pin.sym} 640 1800 0 0 {name=l134 sig_type=std_logic lab=ab1}
C {devices/lab_pin.sym} 680 1830 0 0 {name=l135 sig_type=std_logic lab=s4b}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l136 sig_type=std_logic lab=vss}
T {nand3 stack, three in series} 700 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1800 0 0 {name=MN4C L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 1770 0 0 {name=l137 sig_type=std_logic lab=s4b}
C {devices/lab_pin.sym} 900 1800 0 0 {name=l138 sig_type=std_logic lab=ab0}
C {devices/lab_pin.sym} 940 1830 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l140 sig_type=std_logic lab=vss}
T {nand3 stack, bottom} 960 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 1800 0 0 {name=MP4A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l142 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l143 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 1200 1800 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1220 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1800 0 0 {name=MP4B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1770 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l146 sig_type=std_logic lab=ab1}
C {devices/lab_pin.sym} 1460 1830 0 0 {name=l147 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1480 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1800 0 0 {name=MP4C L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1770 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l150 sig_type=std_logic lab=ab0}
C {devices/lab_pin.sym} 1720 1830 0 0 {name=l151 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 1720 1800 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1740 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 1800 0 0 {name=MPY4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1770 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1800 0 0 {name=l154 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 1980 1830 0 0 {name=l155 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {drives 8 switch gates and an inverter} 2000 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 1800 0 0 {name=MNY4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1770 0 0 {name=l157 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 2200 1800 0 0 {name=l158 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 2240 1830 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 1800 0 0 {name=l160 sig_type=std_logic lab=vss}
T {output pull-down} 2260 1840 0 0 0.2 0.2 {}
T {output 5} 400 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2200 0 0 {name=MN5A L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l161 sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l162 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l163 sig_type=std_logic lab=s5a}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l164 sig_type=std_logic lab=vss}
T {nand3 stack, top} 440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 2200 0 0 {name=MN5B L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 2170 0 0 {name=l165 sig_type=std_logic lab=s5a}
C {devices/lab_pin.sym} 640 2200 0 0 {name=l166 sig_type=std_logic lab=ab1}
C {devices/lab_pin.sym} 680 2230 0 0 {name=l167 sig_type=std_logic lab=s5b}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l168 sig_type=std_logic lab=vss}
T {nand3 stack, three in series} 700 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 2200 0 0 {name=MN5C L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 2170 0 0 {name=l169 sig_type=std_logic lab=s5b}
C {devices/lab_pin.sym} 900 2200 0 0 {name=l170 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 940 2230 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 2200 0 0 {name=l172 sig_type=std_logic lab=vss}
T {nand3 stack, bottom} 960 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 2200 0 0 {name=MP5A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 2200 0 0 {name=l174 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=l175 sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 1200 2200 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1220 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 2200 0 0 {name=MP5B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2170 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l178 sig_type=std_logic lab=ab1}
C {devices/lab_pin.sym} 1460 2230 0 0 {name=l179 sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 1460 2200 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1480 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 2200 0 0 {name=MP5C L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2170 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 2200 0 0 {name=l182 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1720 2230 0 0 {name=l183 sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 1720 2200 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1740 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 2200 0 0 {name=MPY5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2170 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 2200 0 0 {name=l186 sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 1980 2230 0 0 {name=l187 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {drives 8 switch gates and an inverter} 2000 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 2200 0 0 {name=MNY5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 2170 0 0 {name=l189 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 2200 2200 0 0 {name=l190 sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 2240 2230 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 2200 0 0 {name=l192 sig_type=std_logic lab=vss}
T {output pull-down} 2260 2240 0 0 0.2 0.2 {}
T {output 6} 400 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2600 0 0 {name=MN6A L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 0 {name=l193 sig_type=std_logic lab=nd6}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l194 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 420 2630 0 0 {name=l195 sig_type=std_logic lab=s6a}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l196 sig_type=std_logic lab=vss}
T {nand3 stack, top} 440 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 2600 0 0 {name=MN6B L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 2570 0 0 {name=l197 sig_type=std_logic lab=s6a}
C {devices/lab_pin.sym} 640 2600 0 0 {name=l198 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 680 2630 0 0 {name=l199 sig_type=std_logic lab=s6b}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l200 sig_type=std_logic lab=vss}
T {nand3 stack, three in series} 700 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 2600 0 0 {name=MN6C L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 2570 0 0 {name=l201 sig_type=std_logic lab=s6b}
C {devices/lab_pin.sym} 900 2600 0 0 {name=l202 sig_type=std_logic lab=ab0}
C {devices/lab_pin.sym} 940 2630 0 0 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l204 sig_type=std_logic lab=vss}
T {nand3 stack, bottom} 960 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 2600 0 0 {name=MP6A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 2600 0 0 {name=l206 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l207 sig_type=std_logic lab=nd6}
C {devices/lab_pin.sym} 1200 2600 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1220 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 2600 0 0 {name=MP6B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2570 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l210 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1460 2630 0 0 {name=l211 sig_type=std_logic lab=nd6}
C {devices/lab_pin.sym} 1460 2600 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1480 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 2600 0 0 {name=MP6C L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2570 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 2600 0 0 {name=l214 sig_type=std_logic lab=ab0}
C {devices/lab_pin.sym} 1720 2630 0 0 {name=l215 sig_type=std_logic lab=nd6}
C {devices/lab_pin.sym} 1720 2600 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1740 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 2600 0 0 {name=MPY6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2570 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 2600 0 0 {name=l218 sig_type=std_logic lab=nd6}
C {devices/lab_pin.sym} 1980 2630 0 0 {name=l219 sig_type=std_logic lab=y6}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {drives 8 switch gates and an inverter} 2000 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 2600 0 0 {name=MNY6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 2570 0 0 {name=l221 sig_type=std_logic lab=y6}
C {devices/lab_pin.sym} 2200 2600 0 0 {name=l222 sig_type=std_logic lab=nd6}
C {devices/lab_pin.sym} 2240 2630 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 2600 0 0 {name=l224 sig_type=std_logic lab=vss}
T {output pull-down} 2260 2640 0 0 0.2 0.2 {}
T {output 7} 400 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3000 0 0 {name=MN7A L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l225 sig_type=std_logic lab=nd7}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l226 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l227 sig_type=std_logic lab=s7a}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l228 sig_type=std_logic lab=vss}
T {nand3 stack, top} 440 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 3000 0 0 {name=MN7B L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 2970 0 0 {name=l229 sig_type=std_logic lab=s7a}
C {devices/lab_pin.sym} 640 3000 0 0 {name=l230 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 680 3030 0 0 {name=l231 sig_type=std_logic lab=s7b}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l232 sig_type=std_logic lab=vss}
T {nand3 stack, three in series} 700 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 3000 0 0 {name=MN7C L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 2970 0 0 {name=l233 sig_type=std_logic lab=s7b}
C {devices/lab_pin.sym} 900 3000 0 0 {name=l234 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 940 3030 0 0 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 3000 0 0 {name=l236 sig_type=std_logic lab=vss}
T {nand3 stack, bottom} 960 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 3000 0 0 {name=MP7A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 3000 0 0 {name=l238 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l239 sig_type=std_logic lab=nd7}
C {devices/lab_pin.sym} 1200 3000 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1220 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 3000 0 0 {name=MP7B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2970 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 3000 0 0 {name=l242 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1460 3030 0 0 {name=l243 sig_type=std_logic lab=nd7}
C {devices/lab_pin.sym} 1460 3000 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1480 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 3000 0 0 {name=MP7C L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2970 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 3000 0 0 {name=l246 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1720 3030 0 0 {name=l247 sig_type=std_logic lab=nd7}
C {devices/lab_pin.sym} 1720 3000 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {nand3 pull-up} 1740 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 3000 0 0 {name=MPY7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2970 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 3000 0 0 {name=l250 sig_type=std_logic lab=nd7}
C {devices/lab_pin.sym} 1980 3030 0 0 {name=l251 sig_type=std_logic lab=y7}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {drives 8 switch gates and an inverter} 2000 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 3000 0 0 {name=MNY7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 2970 0 0 {name=l253 sig_type=std_logic lab=y7}
C {devices/lab_pin.sym} 2200 3000 0 0 {name=l254 sig_type=std_logic lab=nd7}
C {devices/lab_pin.sym} 2240 3030 0 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 3000 0 0 {name=l256 sig_type=std_logic lab=vss}
T {output pull-down} 2260 3040 0 0 0.2 0.2 {}
