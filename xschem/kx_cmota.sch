v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=fbg}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=a}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=ibn}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=ibp}
T {bias} 400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MB1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {stacked diode, ibn top sets the clamp gate} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=MB2 L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 uA reference for the tails, vov 0.2 V} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 0 0 0 {name=MBP L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {terminates ibp, reference for the stage load} 960 40 0 0 0.2 0.2 {}
T {low-pass follower, vf tracks out with a pole near 400 hz} 400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MFS1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 430 0 0 {name=l15 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 420 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {level shift so the pmos pair takes out from 0 V} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 400 0 0 {name=MFS2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 370 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 400 0 0 {name=l18 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 680 430 0 0 {name=l19 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 680 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches mfs1} 700 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 400 0 0 {name=MFS3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 370 0 0 {name=l21 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 900 400 0 0 {name=l22 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 940 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 uA follower bias} 960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 400 0 0 {name=MFS4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l25 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l26 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 uA follower bias} 1220 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 400 0 0 {name=MFT1 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l30 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l31 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {6 uA tail, split for the degeneration, slews vf at start-up} 1480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 400 0 0 {name=MFT2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l34 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l35 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {6 uA tail} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 400 0 0 {name=RF0 W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 370 0 0 {name=l37 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1960 430 0 0 {name=l38 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l39 sig_type=std_logic lab=vss}
T {100 kohm, two in series linearize the pair over 1 V} 2000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2220 400 0 0 {name=RF1 W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l40 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l41 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 400 0 0 {name=MF1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2500 370 0 0 {name=l43 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l44 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 2500 430 0 0 {name=l45 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {out side, vov 0.3 V} 2520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 400 0 0 {name=MF2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2760 370 0 0 {name=l47 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l48 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 2760 430 0 0 {name=l49 sig_type=std_logic lab=fm}
C {devices/lab_pin.sym} 2760 400 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {vf side} 2780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 400 0 0 {name=MFP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l51 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l52 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l54 sig_type=std_logic lab=vss}
T {load diode, divides into the sink} 3040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 400 0 0 {name=MFM L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3280 370 0 0 {name=l55 sig_type=std_logic lab=fm}
C {devices/lab_pin.sym} 3240 400 0 0 {name=l56 sig_type=std_logic lab=fm}
C {devices/lab_pin.sym} 3280 430 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {load diode, divides into the source} 3300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MFO1 L=20 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l59 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 380 600 0 0 {name=l60 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 420 630 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {sinks the out side current / 59 from vf, sets the pole} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 600 0 0 {name=MFO2 L=20 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 0 {name=l63 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 640 600 0 0 {name=l64 sig_type=std_logic lab=fm}
C {devices/lab_pin.sym} 680 630 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 600 0 0 {name=l66 sig_type=std_logic lab=vss}
T {vf side current / 59} 700 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 600 0 0 {name=MFN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 570 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 600 0 0 {name=l68 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 940 630 0 0 {name=l69 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 940 600 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {turns the vf side copy around} 960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 600 0 0 {name=MFN3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l71 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l72 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l73 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {stacked diode, puts mfo2 drain near vf for matching} 1220 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 600 0 0 {name=MFN2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l76 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l77 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {sources it into vf} 1480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 600 0 0 {name=MFN4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l79 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l80 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l81 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {cascode, matches mfn2 vsd to mfn1} 1740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 600 0 0 {name=CF0 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 570 0 0 {name=l83 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 1960 630 0 0 {name=l84 sig_type=std_logic lab=vss}
T {5 pF, low-pass capacitor} 2000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 600 0 0 {name=CF1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l85 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l86 sig_type=std_logic lab=vss}
T {5 pF, low-pass capacitor} 2260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 600 0 0 {name=CF2 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2480 570 0 0 {name=l87 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 2480 630 0 0 {name=l88 sig_type=std_logic lab=vss}
T {5 pF, low-pass capacitor} 2520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 600 0 0 {name=CF3 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2740 570 0 0 {name=l89 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 2740 630 0 0 {name=l90 sig_type=std_logic lab=vss}
T {5 pF, low-pass capacitor} 2780 640 0 0 0.2 0.2 {}
T {proportional path into node a} 400 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1000 0 0 {name=MP1 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l91 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l92 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l93 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l94 sig_type=std_logic lab=vss}
T {125 uS at 25 uA, vov 0.4 V, linear over 0.4 V} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1000 0 0 {name=MP2 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 970 0 0 {name=l95 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l96 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 680 1030 0 0 {name=l97 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l98 sig_type=std_logic lab=vss}
T {matches mp1} 700 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1000 0 0 {name=MPT L=2 W=50 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 970 0 0 {name=l99 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l100 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 940 1030 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l102 sig_type=std_logic lab=vss}
T {50 uA tail, five times mb2} 960 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 1000 0 0 {name=MPP L=2 W=30 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l104 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l105 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {load diode, 25 uA} 1220 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1000 0 0 {name=MPM L=2 W=30 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l108 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l109 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {load diode, 25 uA} 1480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1000 0 0 {name=MPO1 L=2 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l112 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l113 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {copies 0.8 i+ to the sink, sets 100 uS} 1740 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 1000 0 0 {name=MPO2 L=2 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 970 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1000 0 0 {name=l116 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1980 1030 0 0 {name=l117 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {sources 0.8 i- into a} 2000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 1000 0 0 {name=MPN1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 970 0 0 {name=l119 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l120 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 2240 1030 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 1000 0 0 {name=l122 sig_type=std_logic lab=vss}
T {diode for the sink at a} 2260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 1000 0 0 {name=MPN2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2500 970 0 0 {name=l123 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2460 1000 0 0 {name=l124 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 2500 1030 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 1000 0 0 {name=l126 sig_type=std_logic lab=vss}
T {sinks i+ from a, vov 0.15 V for a at 0.3 V} 2520 1040 0 0 0.2 0.2 {}
T {integrator, degenerated pair into a miller capacitor around a common-source stage} 400 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=MI1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l127 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l128 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l129 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l130 sig_type=std_logic lab=vss}
T {inputs swapped for the inverting stage} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1400 0 0 {name=MI2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 1370 0 0 {name=l131 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 640 1400 0 0 {name=l132 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 680 1430 0 0 {name=l133 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l134 sig_type=std_logic lab=vss}
T {matches mi1} 700 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1400 0 0 {name=MIT1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 1370 0 0 {name=l135 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 900 1400 0 0 {name=l136 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 940 1430 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l138 sig_type=std_logic lab=vss}
T {2 uA per side} 960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 1400 0 0 {name=MIT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l139 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l140 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l142 sig_type=std_logic lab=vss}
T {2 uA per side} 1220 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1400 0 0 {name=RI0 W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1370 0 0 {name=l143 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1440 1430 0 0 {name=l144 sig_type=std_logic lab=ti1}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l145 sig_type=std_logic lab=vss}
T {300 kohm in all, linear over 0.6 V so the integrator never slews hard} 1480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1400 0 0 {name=RI1 W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1370 0 0 {name=l146 sig_type=std_logic lab=ti1}
C {devices/lab_pin.sym} 1700 1430 0 0 {name=l147 sig_type=std_logic lab=ti2}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 1400 0 0 {name=RI2 W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 1370 0 0 {name=l149 sig_type=std_logic lab=ti2}
C {devices/lab_pin.sym} 1960 1430 0 0 {name=l150 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1940 1400 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2220 1400 0 0 {name=MIP L=1 W=52 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1370 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 1400 0 0 {name=l153 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 2240 1430 0 0 {name=l154 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 2240 1400 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {load diode, divides by 2080 into the outputs} 2260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 1400 0 0 {name=MIM L=1 W=52 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1370 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 1400 0 0 {name=l157 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 2500 1430 0 0 {name=l158 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 2500 1400 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {load diode} 2520 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 1400 0 0 {name=MIO1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1370 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 1400 0 0 {name=l161 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 2760 1430 0 0 {name=l162 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 2760 1400 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {sources i(vcm side)/2080 into ni} 2780 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1400 0 0 {name=MIO2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1370 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 1400 0 0 {name=l165 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 3020 1430 0 0 {name=l166 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 3020 1400 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {copies i(out side)/2080 to the sink} 3040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 1400 0 0 {name=MIN1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1370 0 0 {name=l168 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 3240 1400 0 0 {name=l169 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 3280 1430 0 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 1400 0 0 {name=l171 sig_type=std_logic lab=vss}
T {na diode for the sink side} 3300 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1600 0 0 {name=MIN2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l172 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l173 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l175 sig_type=std_logic lab=vss}
T {sinks i(out side)/2080 from ni} 440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1600 0 0 {name=MS1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 1570 0 0 {name=l176 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l177 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 680 1630 0 0 {name=l178 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l179 sig_type=std_logic lab=vss}
T {common source, 2 uA, keeps ni near 1.1 V} 700 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1600 0 0 {name=MS2 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 1570 0 0 {name=l180 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 900 1600 0 0 {name=l181 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 940 1630 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l183 sig_type=std_logic lab=vss}
T {limits the stage to 4 uA so the clamp can hold fbg} 960 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 1600 0 0 {name=MS3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l185 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l186 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 1200 1600 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {2 uA load, fbg reaches vdd - 0.2 V} 1220 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1600 0 0 {name=CI0 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1570 0 0 {name=l188 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 1440 1630 0 0 {name=l189 sig_type=std_logic lab=ni}
T {5 pF, integrating capacitor} 1480 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1600 0 0 {name=CI1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1570 0 0 {name=l190 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 1700 1630 0 0 {name=l191 sig_type=std_logic lab=ni}
T {5 pF, integrating capacitor} 1740 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1600 0 0 {name=CI2 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 1570 0 0 {name=l192 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 1960 1630 0 0 {name=l193 sig_type=std_logic lab=ni}
T {5 pF, integrating capacitor} 2000 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 1600 0 0 {name=CI3 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1570 0 0 {name=l194 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 2220 1630 0 0 {name=l195 sig_type=std_logic lab=ni}
T {5 pF, integrating capacitor} 2260 1640 0 0 0.2 0.2 {}
T {fbg lower clamp from a replica of m_fb} 400 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2000 0 0 {name=MRS L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l197 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l198 sig_type=std_logic lab=gcl}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l199 sig_type=std_logic lab=vdd}
T {10 uA, copy of mbp} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 2000 0 0 {name=MRF L=4 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 1970 0 0 {name=l200 sig_type=std_logic lab=gcl}
C {devices/lab_pin.sym} 640 2000 0 0 {name=l201 sig_type=std_logic lab=gcl}
C {devices/lab_pin.sym} 680 2030 0 0 {name=l202 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l203 sig_type=std_logic lab=vss}
T {matches the current density of mcl while it clamps} 700 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 2000 0 0 {name=MRM L=1 W=0.83 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 1970 0 0 {name=l204 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l205 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 940 2030 0 0 {name=l206 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l207 sig_type=std_logic lab=vss}
T {m_fb / 6 at 10 uA, clamps m_fb near 50 uA} 960 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 2000 0 0 {name=RR0 W=2.85 L=2.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 1970 0 0 {name=l208 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1180 2030 0 0 {name=l209 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 1160 2000 0 0 {name=l210 sig_type=std_logic lab=vss}
T {six times the m_fb degeneration} 1220 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 2000 0 0 {name=RR1 W=2.85 L=2.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1970 0 0 {name=l211 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 1440 2030 0 0 {name=l212 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 2000 0 0 {name=RR2 W=2.85 L=2.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1970 0 0 {name=l214 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 1700 2030 0 0 {name=l215 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 2000 0 0 {name=RR3 W=2.85 L=2.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 1970 0 0 {name=l217 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 1960 2030 0 0 {name=l218 sig_type=std_logic lab=rs4}
C {devices/lab_pin.sym} 1940 2000 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2220 2000 0 0 {name=RR4 W=2.85 L=2.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 1970 0 0 {name=l220 sig_type=std_logic lab=rs4}
C {devices/lab_pin.sym} 2220 2030 0 0 {name=l221 sig_type=std_logic lab=rs5}
C {devices/lab_pin.sym} 2200 2000 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2480 2000 0 0 {name=RR5 W=2.85 L=2.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 1970 0 0 {name=l223 sig_type=std_logic lab=rs5}
C {devices/lab_pin.sym} 2480 2030 0 0 {name=l224 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 2000 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 2000 0 0 {name=MCL L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1970 0 0 {name=l226 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 2720 2000 0 0 {name=l227 sig_type=std_logic lab=gcl}
C {devices/lab_pin.sym} 2760 2030 0 0 {name=l228 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 2760 2000 0 0 {name=l229 sig_type=std_logic lab=vss}
T {holds fbg at the replica level during start-up} 2780 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 2000 0 0 {name=MKP L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1970 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 2000 0 0 {name=l231 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 3020 2030 0 0 {name=l232 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 3020 2000 0 0 {name=l233 sig_type=std_logic lab=vdd}
T {takes the clamp current} 3040 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3260 2000 0 0 {name=MKO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1970 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3240 2000 0 0 {name=l235 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 3280 2030 0 0 {name=l236 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 3280 2000 0 0 {name=l237 sig_type=std_logic lab=vdd}
T {clamp current / 10} 3300 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2200 0 0 {name=MKN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l238 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l239 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l241 sig_type=std_logic lab=vss}
T {diode for the ni sink} 440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 2200 0 0 {name=MKS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 2170 0 0 {name=l242 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 640 2200 0 0 {name=l243 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 680 2230 0 0 {name=l244 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l245 sig_type=std_logic lab=vss}
T {pulls ni down while the clamp holds fbg, so ni cannot wind up} 700 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 2200 0 0 {name=MCN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 2170 0 0 {name=l246 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 900 2200 0 0 {name=l247 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 940 2230 0 0 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 2200 0 0 {name=l249 sig_type=std_logic lab=vdd}
T {holds ni below about 2 V so the integrator cannot wind up} 960 2240 0 0 0.2 0.2 {}
