v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=ibn_op}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=ibn_buf}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=ibn_bpi}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=ibn_bpo}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=ibn_bni}
C {devices/iopin.sym} 0 360 0 0 {name=p9 lab=ibn_bno}
C {devices/iopin.sym} 0 400 0 0 {name=p10 lab=ibn_mnr}
C {devices/iopin.sym} 0 440 0 0 {name=p11 lab=ibn_cm}
C {devices/iopin.sym} 0 480 0 0 {name=p12 lab=ibp_op}
C {devices/iopin.sym} 0 520 0 0 {name=p13 lab=ibp_buf}
C {devices/iopin.sym} 0 560 0 0 {name=p14 lab=ibp_bpi}
C {devices/iopin.sym} 0 600 0 0 {name=p15 lab=ibp_bpo}
C {devices/iopin.sym} 0 640 0 0 {name=p16 lab=ibp_bni}
C {devices/iopin.sym} 0 680 0 0 {name=p17 lab=ibp_bno}
C {devices/iopin.sym} 0 720 0 0 {name=p18 lab=ibp_mpr}
C {devices/iopin.sym} 0 760 0 0 {name=p19 lab=ibp_mpb}
C {devices/iopin.sym} 0 800 0 0 {name=p20 lab=ibp_cm}
T {reference} 400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MNCR L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input cascode, same as output cascodes} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=MNR L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 uA at 0.2 V vov, long l for copy accuracy} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 0 0 0 {name=MNH L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=vbp0}
C {devices/lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {start path, no cascode so vcn cannot latch at 0} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 0 0 0 {name=MPH L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=vbp0}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l15 sig_type=std_logic lab=vbp0}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {start path diode} 1220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=MPV L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=vbp0}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {feeds vcn diode} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 0 0 0 {name=MNV L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {w/l one eighth of unit, sets vcn near vth + 2.8 vov} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 0 0 0 {name=MNP L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l25 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {copy for the pmos reference} 2000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 0 0 0 {name=MNCP L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l31 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {cascode, matches output sinks} 2260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 0 0 0 {name=MPCR L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l33 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {pmos input cascode} 2520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 0 0 0 {name=MPR L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2760 30 0 0 {name=l39 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {pmos reference, 10 uA at 0.2 V vov} 2780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 0 0 0 {name=MNC L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l41 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {feeds vcp diode} 3040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 0 0 0 {name=MNCC L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -30 0 0 {name=l45 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l46 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3280 30 0 0 {name=l47 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {cascode of vcp feed} 3300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=MPC L=4 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l50 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l51 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {w/l one eighth of unit, sets vcp} 440 240 0 0 0.2 0.2 {}
T {ibn sources} 400 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 600 0 0 {name=MPO_op L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 sig_type=std_logic lab=po_op}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {10 uA source, 0.25 V vsd} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 600 0 0 {name=MPCO_op L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 0 {name=l57 sig_type=std_logic lab=po_op}
C {devices/lab_pin.sym} 640 600 0 0 {name=l58 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 680 630 0 0 {name=l59 sig_type=std_logic lab=ibn_op}
C {devices/lab_pin.sym} 680 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {cascode, pin down to 0.7 V} 700 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 600 0 0 {name=MPO_buf L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 570 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 600 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 940 630 0 0 {name=l63 sig_type=std_logic lab=po_buf}
C {devices/lab_pin.sym} 940 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {10 uA source, 0.25 V vsd} 960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 600 0 0 {name=MPCO_buf L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l65 sig_type=std_logic lab=po_buf}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l66 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l67 sig_type=std_logic lab=ibn_buf}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {cascode, pin down to 0.7 V} 1220 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 600 0 0 {name=MPO_bpi L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l71 sig_type=std_logic lab=po_bpi}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {10 uA source, 0.25 V vsd} 1480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 600 0 0 {name=MPCO_bpi L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l73 sig_type=std_logic lab=po_bpi}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l74 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l75 sig_type=std_logic lab=ibn_bpi}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {cascode, pin down to 0.7 V} 1740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 600 0 0 {name=MPO_bpo L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 570 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 630 0 0 {name=l79 sig_type=std_logic lab=po_bpo}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {10 uA source, 0.25 V vsd} 2000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2220 600 0 0 {name=MPCO_bpo L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 570 0 0 {name=l81 sig_type=std_logic lab=po_bpo}
C {devices/lab_pin.sym} 2200 600 0 0 {name=l82 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2240 630 0 0 {name=l83 sig_type=std_logic lab=ibn_bpo}
C {devices/lab_pin.sym} 2240 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {cascode, pin down to 0.7 V} 2260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 600 0 0 {name=MPO_bni L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l87 sig_type=std_logic lab=po_bni}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {10 uA source, 0.25 V vsd} 2520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 600 0 0 {name=MPCO_bni L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2760 570 0 0 {name=l89 sig_type=std_logic lab=po_bni}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l90 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2760 630 0 0 {name=l91 sig_type=std_logic lab=ibn_bni}
C {devices/lab_pin.sym} 2760 600 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {cascode, pin down to 0.7 V} 2780 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 600 0 0 {name=MPO_bno L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l95 sig_type=std_logic lab=po_bno}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {10 uA source, 0.25 V vsd} 3040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3260 600 0 0 {name=MPCO_bno L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3280 570 0 0 {name=l97 sig_type=std_logic lab=po_bno}
C {devices/lab_pin.sym} 3240 600 0 0 {name=l98 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 3280 630 0 0 {name=l99 sig_type=std_logic lab=ibn_bno}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {cascode, pin down to 0.7 V} 3300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=MPO_mnr L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 830 0 0 {name=l103 sig_type=std_logic lab=po_mnr}
C {devices/lab_pin.sym} 420 800 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {10 uA source, 0.25 V vsd} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 800 0 0 {name=MPCO_mnr L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 770 0 0 {name=l105 sig_type=std_logic lab=po_mnr}
C {devices/lab_pin.sym} 640 800 0 0 {name=l106 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 680 830 0 0 {name=l107 sig_type=std_logic lab=ibn_mnr}
C {devices/lab_pin.sym} 680 800 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {cascode, pin down to 0.7 V} 700 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 800 0 0 {name=MPO_cm L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 770 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 800 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 940 830 0 0 {name=l111 sig_type=std_logic lab=po_cm}
C {devices/lab_pin.sym} 940 800 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {10 uA source, 0.25 V vsd} 960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 800 0 0 {name=MPCO_cm L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l113 sig_type=std_logic lab=po_cm}
C {devices/lab_pin.sym} 1160 800 0 0 {name=l114 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l115 sig_type=std_logic lab=ibn_cm}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {cascode, pin down to 0.7 V} 1220 840 0 0 0.2 0.2 {}
T {ibp sinks} 400 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MNCO_op L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l117 sig_type=std_logic lab=ibp_op}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l118 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l119 sig_type=std_logic lab=no_op}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l120 sig_type=std_logic lab=vss}
T {cascode, pin up to vdd - 0.3 V} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1200 0 0 {name=MNO_op L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 1170 0 0 {name=l121 sig_type=std_logic lab=no_op}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l122 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 680 1230 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {10 uA sink, 0.25 V vds} 700 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1200 0 0 {name=MNCO_buf L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 1170 0 0 {name=l125 sig_type=std_logic lab=ibp_buf}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l126 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 940 1230 0 0 {name=l127 sig_type=std_logic lab=no_buf}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l128 sig_type=std_logic lab=vss}
T {cascode, pin up to vdd - 0.3 V} 960 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 1200 0 0 {name=MNO_buf L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l129 sig_type=std_logic lab=no_buf}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l130 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1200 0 0 {name=l132 sig_type=std_logic lab=vss}
T {10 uA sink, 0.25 V vds} 1220 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 1200 0 0 {name=MNCO_bpi L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l133 sig_type=std_logic lab=ibp_bpi}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l134 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l135 sig_type=std_logic lab=no_bpi}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l136 sig_type=std_logic lab=vss}
T {cascode, pin up to vdd - 0.3 V} 1480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1200 0 0 {name=MNO_bpi L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l137 sig_type=std_logic lab=no_bpi}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l138 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l140 sig_type=std_logic lab=vss}
T {10 uA sink, 0.25 V vds} 1740 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 1200 0 0 {name=MNCO_bpo L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1170 0 0 {name=l141 sig_type=std_logic lab=ibp_bpo}
C {devices/lab_pin.sym} 1940 1200 0 0 {name=l142 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1980 1230 0 0 {name=l143 sig_type=std_logic lab=no_bpo}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l144 sig_type=std_logic lab=vss}
T {cascode, pin up to vdd - 0.3 V} 2000 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 1200 0 0 {name=MNO_bpo L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1170 0 0 {name=l145 sig_type=std_logic lab=no_bpo}
C {devices/lab_pin.sym} 2200 1200 0 0 {name=l146 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2240 1230 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 1200 0 0 {name=l148 sig_type=std_logic lab=vss}
T {10 uA sink, 0.25 V vds} 2260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 1200 0 0 {name=MNCO_bni L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1170 0 0 {name=l149 sig_type=std_logic lab=ibp_bni}
C {devices/lab_pin.sym} 2460 1200 0 0 {name=l150 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2500 1230 0 0 {name=l151 sig_type=std_logic lab=no_bni}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l152 sig_type=std_logic lab=vss}
T {cascode, pin up to vdd - 0.3 V} 2520 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 1200 0 0 {name=MNO_bni L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1170 0 0 {name=l153 sig_type=std_logic lab=no_bni}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l154 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2760 1230 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 1200 0 0 {name=l156 sig_type=std_logic lab=vss}
T {10 uA sink, 0.25 V vds} 2780 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 1200 0 0 {name=MNCO_bno L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=l157 sig_type=std_logic lab=ibp_bno}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l158 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3020 1230 0 0 {name=l159 sig_type=std_logic lab=no_bno}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l160 sig_type=std_logic lab=vss}
T {cascode, pin up to vdd - 0.3 V} 3040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 1200 0 0 {name=MNO_bno L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1170 0 0 {name=l161 sig_type=std_logic lab=no_bno}
C {devices/lab_pin.sym} 3240 1200 0 0 {name=l162 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3280 1230 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 1200 0 0 {name=l164 sig_type=std_logic lab=vss}
T {10 uA sink, 0.25 V vds} 3300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=MNCO_mpr L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l165 sig_type=std_logic lab=ibp_mpr}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l166 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l167 sig_type=std_logic lab=no_mpr}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l168 sig_type=std_logic lab=vss}
T {cascode, pin up to vdd - 0.3 V} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1400 0 0 {name=MNO_mpr L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 1370 0 0 {name=l169 sig_type=std_logic lab=no_mpr}
C {devices/lab_pin.sym} 640 1400 0 0 {name=l170 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 680 1430 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l172 sig_type=std_logic lab=vss}
T {10 uA sink, 0.25 V vds} 700 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1400 0 0 {name=MNCO_mpb L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 1370 0 0 {name=l173 sig_type=std_logic lab=ibp_mpb}
C {devices/lab_pin.sym} 900 1400 0 0 {name=l174 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 940 1430 0 0 {name=l175 sig_type=std_logic lab=no_mpb}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l176 sig_type=std_logic lab=vss}
T {cascode, pin up to vdd - 0.3 V} 960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 1400 0 0 {name=MNO_mpb L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l177 sig_type=std_logic lab=no_mpb}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l178 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l180 sig_type=std_logic lab=vss}
T {10 uA sink, 0.25 V vds} 1220 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 1400 0 0 {name=MNCO_cm L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l181 sig_type=std_logic lab=ibp_cm}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l182 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1460 1430 0 0 {name=l183 sig_type=std_logic lab=no_cm}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l184 sig_type=std_logic lab=vss}
T {cascode, pin up to vdd - 0.3 V} 1480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1400 0 0 {name=MNO_cm L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1370 0 0 {name=l185 sig_type=std_logic lab=no_cm}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l186 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1720 1430 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1400 0 0 {name=l188 sig_type=std_logic lab=vss}
T {10 uA sink, 0.25 V vds} 1740 1440 0 0 0.2 0.2 {}
