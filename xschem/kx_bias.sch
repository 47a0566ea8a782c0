v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference and wide-swing cascode bias} -240 -800 0 0 0.3 0.3 {}
T {ibn sources, one per user} 1800 -800 0 0 0.3 0.3 {}
T {ibp sinks, one per user} 1800 770 0 0 0.3 0.3 {}
T {cascode, sized like
the output cascodes
so the copies match} 30 425 0 0 0.2 0.2 {}
T {10 uA at 0.2 V vov,
long l for copy
accuracy} 30 605 0 0 0.2 0.2 {}
T {start path diode} 370 -685 0 0 0.2 0.2 {}
T {start path, no
cascode so vcn
cannot latch at 0} 370 605 0 0 0.2 0.2 {}
T {feeds the vcn diode} 710 -685 0 0 0.2 0.2 {}
T {w/l one eighth of
MNR, sets vcn near
vth + 2.8 vov} 710 605 0 0 0.2 0.2 {}
T {pmos reference,
10 uA at 0.2 V vov} 1050 -685 0 0 0.2 0.2 {}
T {pmos input cascode} 1050 -515 0 0 0.2 0.2 {}
T {cascode, sized like
MNCO so MNP sees
the vds of MNO} 1050 425 0 0 0.2 0.2 {}
T {copy for the pmos
reference} 1050 605 0 0 0.2 0.2 {}
T {w/l one eighth of
MPR, sets vcp near
vdd - vth - 2.8 vov} 1390 -685 0 0 0.2 0.2 {}
T {cascode of the
vcp feed} 1390 425 0 0 0.2 0.2 {}
T {feeds the vcp diode} 1390 605 0 0 0.2 0.2 {}
T {10 uA source,
0.25 V vsd} 2230 -685 0 0 0.2 0.2 {}
T {cascode, pins up
to vdd - 0.3 V} 2230 -515 0 0 0.2 0.2 {}
T {cascode, pins down
to 0.7 V} 2230 425 0 0 0.2 0.2 {}
T {10 uA sink,
0.25 V vds} 2230 605 0 0 0.2 0.2 {}
N -240 -700 360 -700 {}
N 360 -700 480 -700 {}
N 480 -700 700 -700 {}
N 700 -700 820 -700 {}
N 820 -700 1040 -700 {}
N 1040 -700 1160 -700 {}
N 1160 -700 1380 -700 {}
N 1380 -700 1500 -700 {}
N 1500 -700 2220 -700 {}
N 2220 -700 2340 -700 {}
N -240 700 20 700 {}
N 20 700 140 700 {}
N 140 700 360 700 {}
N 360 700 480 700 {}
N 480 700 700 700 {}
N 700 700 820 700 {}
N 820 700 1040 700 {}
N 1040 700 1160 700 {}
N 1160 700 1380 700 {}
N 1380 700 1500 700 {}
N 1500 700 2220 700 {}
N 2220 700 2340 700 {}
N -240 300 -120 300 {}
N -120 300 20 300 {}
N 20 300 20 350 {}
N -120 300 -120 560 {}
N -120 560 -20 560 {}
N -20 380 -60 380 {}
N 20 410 20 530 {}
N 20 590 20 700 {}
N 20 380 140 380 {}
N 140 380 140 560 {}
N 20 560 140 560 {}
N 140 560 140 700 {}
N 360 -590 360 -700 {}
N 360 -560 480 -560 {}
N 480 -560 480 -700 {}
N 360 -530 360 -480 {}
N 360 -480 300 -480 {}
N 300 -480 300 -560 {}
N 300 -560 320 -560 {}
N 360 -480 360 -400 {}
N 360 -400 360 530 {}
N 360 -400 620 -400 {}
N 620 -400 620 -560 {}
N 620 -560 660 -560 {}
N 320 560 280 560 {}
N 360 590 360 700 {}
N 360 560 480 560 {}
N 480 560 480 700 {}
N 700 -590 700 -700 {}
N 700 -560 820 -560 {}
N 820 -560 820 -700 {}
N 700 -530 700 0 {}
N 700 0 700 480 {}
N 700 480 700 530 {}
N 700 0 760 0 {}
N 700 480 640 480 {}
N 640 480 640 560 {}
N 640 560 660 560 {}
N 700 590 700 700 {}
N 700 560 820 560 {}
N 820 560 820 700 {}
N 1040 -590 1040 -700 {}
N 1040 -560 1160 -560 {}
N 1160 -560 1160 -700 {}
N 1040 -380 1160 -380 {}
N 1160 -380 1160 -560 {}
N 1040 -530 1040 -410 {}
N 1040 -350 1040 -300 {}
N 1040 -300 1040 0 {}
N 1040 0 1040 350 {}
N 1040 0 1100 0 {}
N 1040 -300 900 -300 {}
N 900 -300 900 -560 {}
N 900 -560 1000 -560 {}
N 1000 -380 960 -380 {}
N 1000 380 960 380 {}
N 1000 560 960 560 {}
N 1040 410 1040 530 {}
N 1040 590 1040 700 {}
N 1040 380 1160 380 {}
N 1160 380 1160 560 {}
N 1040 560 1160 560 {}
N 1160 560 1160 700 {}
N 1380 -590 1380 -700 {}
N 1380 -560 1500 -560 {}
N 1500 -560 1500 -700 {}
N 1380 -530 1380 -480 {}
N 1380 -480 1320 -480 {}
N 1320 -480 1320 -560 {}
N 1320 -560 1340 -560 {}
N 1380 -480 1380 0 {}
N 1380 0 1380 350 {}
N 1380 0 1440 0 {}
N 1340 380 1300 380 {}
N 1340 560 1300 560 {}
N 1380 410 1380 530 {}
N 1380 590 1380 700 {}
N 1380 380 1500 380 {}
N 1500 380 1500 560 {}
N 1380 560 1500 560 {}
N 1500 560 1500 700 {}
N 2220 -590 2220 -700 {}
N 2220 -560 2340 -560 {}
N 2340 -560 2340 -700 {}
N 2220 -380 2340 -380 {}
N 2340 -380 2340 -560 {}
N 2220 -530 2220 -410 {}
N 2220 -350 2220 -260 {}
N 2220 -260 2300 -260 {}
N 2180 -560 2140 -560 {}
N 2180 -380 2140 -380 {}
N 2220 350 2220 260 {}
N 2220 260 2300 260 {}
N 2180 380 2140 380 {}
N 2180 560 2140 560 {}
N 2220 410 2220 530 {}
N 2220 590 2220 700 {}
N 2220 380 2340 380 {}
N 2340 380 2340 560 {}
N 2220 560 2340 560 {}
N 2340 560 2340 700 {}
C {devices/iopin.sym} -240 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 700 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -240 300 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} 2300 -260 0 0 {name=p4 lab=ibn_op,ibn_buf,ibn_bpi,ibn_bpo,ibn_bni,ibn_bno,ibn_mnr,ibn_cm}
C {devices/opin.sym} 2300 260 0 0 {name=p5 lab=ibp_buf,ibp_bpi,ibp_bpo,ibp_bni,ibp_bno,ibp_mpr,ibp_mpb,ibp_cm}
C {devices/lab_pin.sym} -60 380 0 0 {name=l1 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 280 560 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 760 0 0 1 {name=l3 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l5 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 960 380 0 0 {name=l6 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 960 560 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l8 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1300 380 0 0 {name=l9 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2140 -560 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2140 -380 0 0 {name=l12 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2140 380 0 0 {name=l13 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2140 560 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 380 0 0 {name=MNCR L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 560 0 0 {name=MNR L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -560 0 0 {name=MPH L=2 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 560 0 0 {name=MNH L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -560 0 0 {name=MPV L=2 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 560 0 0 {name=MNV L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -560 0 0 {name=MPR L=2 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -380 0 0 {name=MPCR L=1 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 380 0 0 {name=MNCP L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 560 0 0 {name=MNP L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 -560 0 0 {name=MPC L=4 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 380 0 0 {name=MNCC L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 560 0 0 {name=MNC L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -560 0 0 {name=MPO_op,MPO_buf,MPO_bpi,MPO_bpo,MPO_bni,MPO_bno,MPO_mnr,MPO_cm L=2 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -380 0 0 {name=MPCO_op,MPCO_buf,MPCO_bpi,MPCO_bpo,MPCO_bni,MPCO_bno,MPCO_mnr,MPCO_cm L=1 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 380 0 0 {name=MNCO_buf,MNCO_bpi,MNCO_bpo,MNCO_bni,MNCO_bno,MNCO_mpr,MNCO_mpb,MNCO_cm L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 560 0 0 {name=MNO_buf,MNO_bpi,MNO_bpo,MNO_bni,MNO_bno,MNO_mpr,MNO_mpb,MNO_cm L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
