v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -100 -820 0 0 0.4 0.4 {}
T {low-pass, out to vf} 600 -820 0 0 0.4 0.4 {}
T {proportional path into a} 1200 -820 0 0 0.4 0.4 {}
T {integrator} 2600 -820 0 0 0.4 0.4 {}
T {integrator copies and halves into ni} 4400 -820 0 0 0.4 0.4 {}
T {anti-windup} -100 880 0 0 0.4 0.4 {}
T {fbg clamp from a replica of M_FB} 760 880 0 0 0.4 0.4 {}
T {clamp raise during start-up} 1900 880 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 700 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -100 -240 0 1 {name=p3 lab=out}
C {devices/iopin.sym} -100 -200 0 1 {name=p4 lab=vcm}
C {devices/iopin.sym} 4200 -360 0 0 {name=p5 lab=fbg}
C {devices/iopin.sym} 2300 0 0 0 {name=p6 lab=a}
C {devices/iopin.sym} -100 120 0 1 {name=p7 lab=ibn}
C {devices/iopin.sym} -100 -480 0 1 {name=p8 lab=ibp}
N -100 -700 100 -700 {lab=vdd}
N 100 -700 1300 -700 {lab=vdd}
N 1300 -700 1500 -700 {lab=vdd}
N 1500 -700 1900 -700 {lab=vdd}
N 1900 -700 2100 -700 {lab=vdd}
N 2100 -700 2700 -700 {lab=vdd}
N 2700 -700 2900 -700 {lab=vdd}
N 2900 -700 3300 -700 {lab=vdd}
N 3300 -700 3500 -700 {lab=vdd}
N 3500 -700 4000 -700 {lab=vdd}
N -100 700 100 700 {lab=vss}
N 100 700 800 700 {lab=vss}
N 800 700 1300 700 {lab=vss}
N 1300 700 2100 700 {lab=vss}
N 2100 700 2700 700 {lab=vss}
N 2700 700 3500 700 {lab=vss}
N 3500 700 4000 700 {lab=vss}
N 100 -700 100 -590 {lab=vdd}
N 60 -560 20 -560 {lab=ibp}
N 20 -560 20 -480 {lab=ibp}
N -100 -480 20 -480 {lab=ibp}
N 20 -480 100 -480 {lab=ibp}
N 100 -530 100 -480 {lab=ibp}
N 100 -560 220 -560 {lab=vdd}
N 60 200 20 200 {lab=ibn}
N 20 200 20 120 {lab=ibn}
N -100 120 20 120 {lab=ibn}
N 20 120 100 120 {lab=ibn}
N 100 170 100 120 {lab=ibn}
N 100 200 220 200 {lab=vss}
N 100 230 100 280 {lab=nbs}
N 100 280 100 320 {lab=nbs}
N 100 280 220 280 {lab=nbs}
N 60 420 20 420 {lab=nbs}
N 20 420 20 320 {lab=nbs}
N 20 320 100 320 {lab=nbs}
N 100 320 100 390 {lab=nbs}
N 100 420 220 420 {lab=vss}
N 100 450 100 700 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -560 0 0 {name=MBP L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {ibp diode, L 2 reference
for MS3, MRS and MCB} 110 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 200 0 0 {name=MB1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide diode stacked on MB2,
ibn near 2.15 V at tt} 110 235 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 280 0 1 {name=l3 sig_type=std_logic lab=nbs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 420 0 0 {name=MB2 L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {10 uA reference for the
tails, vov 0.2 V} 110 455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 420 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=RF[39:0] W=0.35 L=436 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l5 sig_type=std_logic lab=fr[39:1],out}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l6 sig_type=std_logic lab=vf,fr[39:1]}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l7 sig_type=std_logic lab=vss}
T {400 kohm each, 16 Mohm
with CF puts the pole near
500 Hz with no offset} 820 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CF[3:0] model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 800 170 800 100 {lab=vf}
N 800 230 800 700 {lab=vss}
C {devices/lab_pin.sym} 800 100 0 1 {name=l8 sig_type=std_logic lab=vf}
T {5 pF each,
20 pF in all} 830 250 0 0 0.2 0.2 {}
N 1300 -700 1300 -590 {lab=vdd}
N 1500 -700 1500 -590 {lab=vdd}
N 1900 -700 1900 -590 {lab=vdd}
N 2100 -700 2100 -590 {lab=vdd}
N 1340 -560 1400 -560 {lab=pp}
N 1400 -560 1460 -560 {lab=pp}
N 1400 -560 1400 -460 {lab=pp}
N 1400 -460 1500 -460 {lab=pp}
N 1500 -530 1500 -460 {lab=pp}
N 1500 -460 1500 -330 {lab=pp}
N 1940 -560 2000 -560 {lab=pm}
N 2000 -560 2060 -560 {lab=pm}
N 2000 -560 2000 -460 {lab=pm}
N 2000 -460 1900 -460 {lab=pm}
N 1900 -530 1900 -460 {lab=pm}
N 1900 -460 1900 -330 {lab=pm}
N 1500 -270 1500 -200 {lab=tp}
N 1500 -200 1700 -200 {lab=tp}
N 1700 -200 1900 -200 {lab=tp}
N 1900 -200 1900 -270 {lab=tp}
N 1700 -200 1700 -130 {lab=tp}
N 1700 -70 1700 -40 {lab=vss}
N 1700 -40 1820 -40 {lab=vss}
N 1820 -40 1820 -100 {lab=vss}
N 1700 -100 1820 -100 {lab=vss}
N 1300 -530 1300 400 {lab=pn}
N 1300 400 1300 470 {lab=pn}
N 1340 500 1400 500 {lab=pn}
N 1400 500 2060 500 {lab=pn}
N 1400 500 1400 400 {lab=pn}
N 1400 400 1300 400 {lab=pn}
N 1300 530 1300 700 {lab=vss}
N 2100 -530 2100 0 {lab=a}
N 2100 0 2100 470 {lab=a}
N 2100 0 2300 0 {lab=a}
N 2100 530 2100 700 {lab=vss}
N 1300 -560 1180 -560 {lab=vdd}
N 1500 -560 1620 -560 {lab=vdd}
N 1900 -560 1780 -560 {lab=vdd}
N 2100 -560 2220 -560 {lab=vdd}
N 1500 -300 1620 -300 {lab=vss}
N 1900 -300 1780 -300 {lab=vss}
N 1300 500 1180 500 {lab=vss}
N 2100 500 2220 500 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -560 0 1 {name=MPO1 L=2 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {copies 0.8 of the
vf side to MPN1} 1270 -515 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -560 0 0 {name=MPP L=2 W=30 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {load diode, 25 uA} 1530 -515 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -300 0 0 {name=MP1 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {125 uS at 25 uA,
linear over 0.4 V} 1530 -265 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l11 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -560 0 1 {name=MPM L=2 W=30 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {load diode, 25 uA} 1870 -515 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 -300 0 1 {name=MP2 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {vcm half, equal to MP1
so the pair has no offset} 1870 -265 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 -300 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -100 0 0 {name=MPT L=2 W=50 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {50 uA tail,
five times MB2} 1640 -70 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l16 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 1400 -460 0 0 {name=l121 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 2000 -460 0 1 {name=l122 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l123 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -560 0 0 {name=MPO2 L=2 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {sources 0.8 of the vcm
side into a, 100 uS} 2130 -515 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 500 0 1 {name=MPN1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {diode for the
sink at a} 1270 545 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 500 0 0 {name=MPN2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sinks the vf side from a,
vov 0.15 V for a at 0.3 V} 2130 545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 400 0 1 {name=l124 sig_type=std_logic lab=pn}
N 2900 -700 2900 -590 {lab=vdd}
N 3300 -700 3300 -590 {lab=vdd}
N 2800 -560 2860 -560 {lab=im}
N 2800 -560 2800 -480 {lab=im}
N 2800 -480 2900 -480 {lab=im}
N 2900 -530 2900 -480 {lab=im}
N 2900 -480 2900 -290 {lab=im}
N 3340 -560 3400 -560 {lab=ip}
N 3400 -560 3400 -480 {lab=ip}
N 3400 -480 3300 -480 {lab=ip}
N 3300 -530 3300 -480 {lab=ip}
N 3300 -480 3300 -290 {lab=ip}
N 2900 -230 2900 -100 {lab=tb}
N 2900 -100 2900 70 {lab=tb}
N 3300 -230 3300 -100 {lab=ta}
N 3300 -100 3300 70 {lab=ta}
N 2900 -100 2970 -100 {lab=tb}
N 3030 -100 3070 -100 {lab=ti2}
N 3130 -100 3170 -100 {lab=ti1}
N 3230 -100 3300 -100 {lab=ta}
N 3000 -120 3100 -120 {lab=vss}
N 3100 -120 3200 -120 {lab=vss}
N 2900 130 2900 160 {lab=vss}
N 2900 160 3020 160 {lab=vss}
N 3020 160 3020 100 {lab=vss}
N 2900 100 3020 100 {lab=vss}
N 3300 130 3300 160 {lab=vss}
N 3300 160 3180 160 {lab=vss}
N 3180 160 3180 100 {lab=vss}
N 3300 100 3180 100 {lab=vss}
N 3640 -240 3780 -240 {lab=ni}
N 3640 -240 3640 -200 {lab=ni}
C {devices/lab_pin.sym} 3640 -200 0 1 {name=l82 sig_type=std_logic lab=ni}
N 3780 -240 3960 -240 {lab=ni}
N 3780 -270 3780 -240 {lab=ni}
N 3780 -330 3780 -360 {lab=fbg}
N 3780 -360 4000 -360 {lab=fbg}
N 4000 -700 4000 -510 {lab=vdd}
N 4000 -450 4000 -360 {lab=fbg}
N 4000 -360 4000 -270 {lab=fbg}
N 4000 -360 4200 -360 {lab=fbg}
N 4000 -210 4000 -120 {lab=sl}
N 4000 -120 4000 -30 {lab=sl}
C {devices/lab_pin.sym} 4000 -120 0 1 {name=l125 sig_type=std_logic lab=sl}
N 4000 30 4000 700 {lab=vss}
N 2900 -560 3020 -560 {lab=vdd}
N 3300 -560 3180 -560 {lab=vdd}
N 2900 -260 3020 -260 {lab=vss}
N 3300 -260 3180 -260 {lab=vss}
N 4000 -480 4120 -480 {lab=vdd}
N 4000 -240 4120 -240 {lab=vss}
N 4000 0 4120 0 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 -560 0 0 {name=MIM L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {load diode, L 20 like its
1:1 copies MIOA and MIOB} 2930 -515 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 -480 0 0 {name=l84 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 3020 -560 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 -260 0 0 {name=MI2 L=8 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {vf half of the
degenerated pair,
256 um2 for offset} 2930 -225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2860 -260 0 0 {name=l23 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 3020 -260 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 100 0 0 {name=MIT2 L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {2 uA per side, long
so the tails match} 2930 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2860 100 0 0 {name=l25 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -100 1 0 {name=RI2 W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3100 -100 1 0 {name=RI1 W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3200 -100 1 0 {name=RI0 W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -120 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 -100 0 0 {name=l132 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 3300 -100 0 1 {name=l133 sig_type=std_logic lab=ta}
T {300 kohm in all, linear over 0.6 V
so the integrator never slews hard} 2960 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3320 -560 0 1 {name=MIP L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {load diode, L 20 like
its 1:1 copy MIPC} 3270 -515 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 3400 -480 0 1 {name=l85 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 3180 -560 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3320 -260 0 1 {name=MI1 L=8 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {vcm half, inputs swapped
for the inverting stage,
as large as MI2} 3270 -225 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 3340 -260 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3180 -260 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3320 100 0 1 {name=MIT1 L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {2 uA per side, long
so the tails match} 3270 175 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 3340 100 0 1 {name=l31 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 -300 0 0 {name=CI[4:0] model=cap_mim_m3_1 W=47 L=47 MF=1 spiceprefix=X}
T {4.4 pF each, 22 pF
keeps 50 deg at the
slow corner} 3690 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3980 -480 0 0 {name=MS3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2 uA load, fbg reaches
vdd - 0.2 V} 4030 -435 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3960 -480 0 0 {name=l44 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 4120 -480 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 -240 0 0 {name=MS1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {common source, 2 uA,
keeps ni near 1.1 V} 4030 -195 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4120 -240 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 0 0 0 {name=MS2 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {limits the stage to 4 uA
so the clamp can hold fbg} 4030 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3960 0 0 0 {name=l47 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l48 sig_type=std_logic lab=vss}
N 4000 -700 4500 -700 {lab=vdd}
N 4500 -700 4800 -700 {lab=vdd}
N 4800 -700 5100 -700 {lab=vdd}
N 5100 -700 5400 -700 {lab=vdd}
N 5400 -700 5700 -700 {lab=vdd}
N 4000 700 4500 700 {lab=vss}
N 4500 700 4800 700 {lab=vss}
N 4800 700 5100 700 {lab=vss}
N 5100 700 5400 700 {lab=vss}
N 5400 700 5700 700 {lab=vss}
N 4500 -700 4500 -590 {lab=vdd}
N 4500 -560 4620 -560 {lab=vdd}
N 4500 -530 4500 330 {lab=n1}
N 4500 330 4500 390 {lab=n1}
N 4460 420 4420 420 {lab=n1}
N 4420 420 4420 330 {lab=n1}
N 4420 330 4500 330 {lab=n1}
N 4500 420 4620 420 {lab=vss}
N 4500 450 4500 700 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4480 -560 0 0 {name=MIPC L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {copies the vcm
side 1:1 to n1} 4530 -515 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4460 -560 0 0 {name=l86 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 4620 -560 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 420 0 0 {name=MN1D L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {turns the vcm
side around} 4530 465 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4420 330 0 0 {name=l88 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 4620 420 0 1 {name=l89 sig_type=std_logic lab=vss}
N 4800 -700 4800 -590 {lab=vdd}
N 4800 -560 4920 -560 {lab=vdd}
N 4800 -530 4800 -100 {lab=m1}
N 4800 -100 4800 390 {lab=m1}
N 4800 -100 5100 -100 {lab=m1}
N 4800 420 4920 420 {lab=vss}
N 4800 450 4800 700 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4780 -560 0 0 {name=MIOA L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {sources the vf
side 1:1 into m1} 4830 -515 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4760 -560 0 0 {name=l90 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 4920 -560 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4780 420 0 0 {name=MN1A L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sinks the vcm
side from m1} 4830 465 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4760 420 0 0 {name=l92 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 4920 420 0 1 {name=l93 sig_type=std_logic lab=vss}
N 5100 -700 5100 -590 {lab=vdd}
N 5100 -560 5220 -560 {lab=vdd}
N 5100 -530 5100 -100 {lab=m1}
N 5100 -100 5100 330 {lab=m1}
N 5100 330 5100 390 {lab=m1}
N 5060 420 5020 420 {lab=m1}
N 5020 420 5020 330 {lab=m1}
N 5020 330 5100 330 {lab=m1}
N 5100 420 5220 420 {lab=vss}
N 5100 450 5100 700 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5080 -560 0 0 {name=MQA L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {standing current, keeps
both halves on near balance} 5130 -515 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5060 -560 0 0 {name=l94 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 5220 -560 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5080 420 0 0 {name=MDB L=4 W=80 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {diode of the sinking half,
1 um fingers like its copy so
the ratio holds in weak inversion} 5130 465 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5020 330 0 0 {name=l96 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 5220 420 0 1 {name=l97 sig_type=std_logic lab=vss}
N 5400 -700 5400 -590 {lab=vdd}
N 5400 -560 5520 -560 {lab=vdd}
N 5400 -530 5400 -100 {lab=m2}
N 5400 -100 5400 390 {lab=m2}
N 5400 -100 5700 -100 {lab=m2}
N 5400 420 5520 420 {lab=vss}
N 5400 450 5400 700 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5380 -560 0 0 {name=MIOB L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {sources the vf
side 1:1 into m2} 5430 -515 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5360 -560 0 0 {name=l98 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 5520 -560 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5380 420 0 0 {name=MN1B L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sinks the vcm
side from m2} 5430 465 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5360 420 0 0 {name=l100 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 5520 420 0 1 {name=l101 sig_type=std_logic lab=vss}
N 5700 -700 5700 -590 {lab=vdd}
N 5700 -560 5820 -560 {lab=vdd}
N 5660 -560 5620 -560 {lab=m2}
N 5620 -560 5620 -470 {lab=m2}
N 5620 -470 5700 -470 {lab=m2}
N 5700 -530 5700 -470 {lab=m2}
N 5700 -470 5700 -100 {lab=m2}
N 5700 -100 5700 390 {lab=m2}
N 5700 420 5820 420 {lab=vss}
N 5700 450 5700 700 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5680 -560 0 0 {name=MDA L=4 W=80 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {diode of the sourcing half,
1 um fingers like its copy} 5730 -515 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5620 -470 0 0 {name=l102 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 5820 -560 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5680 420 0 0 {name=MQB L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {standing current, keeps
both halves on near balance} 5730 465 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5660 420 0 0 {name=l104 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 5820 420 0 1 {name=l105 sig_type=std_logic lab=vss}
N 6000 -590 6000 -640 {lab=sa[9:1],vdd}
N 6000 -530 6000 -480 {lab=ni,sa[9:1]}
N 6000 -560 6120 -560 {lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5980 -560 0 0 {name=MDAO[9:0] L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {ten in series, sources
MDA / 800 into ni} 6180 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6000 -640 0 1 {name=l106 sig_type=std_logic lab=sa[9:1],vdd}
C {devices/lab_pin.sym} 6000 -480 0 1 {name=l107 sig_type=std_logic lab=ni,sa[9:1]}
C {devices/lab_pin.sym} 5960 -560 0 0 {name=l108 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 6120 -560 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 6000 390 6000 340 {lab=sb[9:1],ni}
N 6000 450 6000 500 {lab=vss,sb[9:1]}
N 6000 420 6120 420 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5980 420 0 0 {name=MDBO[9:0] L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {ten in series, sinks
MDB / 800 from ni} 6180 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6000 340 0 1 {name=l110 sig_type=std_logic lab=sb[9:1],ni}
C {devices/lab_pin.sym} 6000 500 0 1 {name=l111 sig_type=std_logic lab=vss,sb[9:1]}
C {devices/lab_pin.sym} 5960 420 0 0 {name=l112 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 6120 420 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 1000 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 2000 0 0 {name=l50 sig_type=std_logic lab=vss}
N -100 1000 600 1000 {lab=vdd}
N 600 1000 800 1000 {lab=vdd}
N 800 1000 1200 1000 {lab=vdd}
N 1200 1000 1500 1000 {lab=vdd}
N 1500 1000 2000 1000 {lab=vdd}
N 2000 1000 2400 1000 {lab=vdd}
N 2400 1000 2600 1000 {lab=vdd}
N -100 2000 0 2000 {lab=vss}
N 0 2000 400 2000 {lab=vss}
N 400 2000 600 2000 {lab=vss}
N 600 2000 2200 2000 {lab=vss}
N 0 1670 0 1560 {lab=ni}
N 0 1560 400 1560 {lab=ni}
N 400 1560 400 1670 {lab=ni}
N 0 1730 0 2000 {lab=vss}
N 0 1700 120 1700 {lab=vdd}
N 400 1730 400 2000 {lab=vss}
N 400 1700 280 1700 {lab=vss}
N 440 1700 500 1700 {lab=kn}
N 500 1700 560 1700 {lab=kn}
N 500 1700 500 1600 {lab=kn}
N 500 1600 600 1600 {lab=kn}
N 600 1730 600 2000 {lab=vss}
N 600 1700 720 1700 {lab=vss}
N 600 1000 600 1110 {lab=vdd}
N 600 1140 480 1140 {lab=vdd}
N 600 1170 600 1600 {lab=kn}
N 600 1600 600 1670 {lab=kn}
N 800 1000 800 1110 {lab=vdd}
N 800 1140 920 1140 {lab=vdd}
N 640 1140 700 1140 {lab=kd}
N 700 1140 760 1140 {lab=kd}
N 700 1140 700 1200 {lab=kd}
N 700 1200 800 1200 {lab=kd}
N 800 1170 800 1200 {lab=kd}
N 800 1200 800 1290 {lab=kd}
N 800 1320 680 1320 {lab=vss}
N 800 1350 800 1420 {lab=fbg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 1700 0 0 {name=MCN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {holds ni below about
2 V so the integrator
cannot wind up} 10 1745 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 1700 0 0 {name=l51 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1560 0 0 {name=l53 sig_type=std_logic lab=ni}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1700 0 1 {name=MKS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {pulls ni down while
the clamp holds fbg} 370 1745 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 1700 0 0 {name=MKN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {diode for the
ni sink} 630 1745 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 1700 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1140 0 1 {name=MKO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {clamp current / 10} 570 1185 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 480 1140 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1140 0 0 {name=MKP L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {takes the clamp current} 830 1185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1140 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 1320 0 1 {name=MCL L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds fbg at the replica
level, wide so it wins
against MS1 with little vgs} 770 1450 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 680 1320 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1420 0 0 {name=l59 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l129 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l130 sig_type=std_logic lab=kd}
N 1200 1000 1200 1110 {lab=vdd}
N 1200 1140 1320 1140 {lab=vdd}
N 1200 1170 1200 1240 {lab=gcl}
N 1200 1240 1200 1290 {lab=gcl}
N 1160 1320 1120 1320 {lab=gcl}
N 1120 1320 1000 1320 {lab=gcl}
N 1000 1320 840 1320 {lab=gcl}
N 1000 1320 1000 1270 {lab=gcl}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l83 sig_type=std_logic lab=gcl}
N 1120 1320 1120 1240 {lab=gcl}
N 1120 1240 1200 1240 {lab=gcl}
N 1200 1320 1320 1320 {lab=vss}
N 1200 1350 1200 1420 {lab=rr}
N 1200 1420 1200 1450 {lab=rr}
N 1200 1480 1080 1480 {lab=vss}
N 1200 1510 1200 1540 {lab=rd}
N 1200 1540 1200 1570 {lab=rd}
C {devices/lab_pin.sym} 1200 1540 0 0 {name=l126 sig_type=std_logic lab=rd}
N 1200 1600 1320 1600 {lab=vss}
N 1200 1420 1000 1420 {lab=rr}
N 1000 1420 1000 1600 {lab=rr}
N 1000 1600 1160 1600 {lab=rr}
N 1200 1630 1200 1680 {lab=rs}
N 1500 1000 1500 1110 {lab=vdd}
N 1500 1140 1620 1140 {lab=vdd}
N 1500 1170 1500 1480 {lab=cb}
N 1500 1480 1500 1510 {lab=cb}
N 1460 1540 1420 1540 {lab=cb}
N 1420 1540 1420 1480 {lab=cb}
N 1420 1480 1500 1480 {lab=cb}
N 1420 1480 1240 1480 {lab=cb}
N 1500 1540 1620 1540 {lab=vss}
N 1500 1570 1500 1640 {lab=a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 1140 0 0 {name=MRS L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {6 uA, a static clamp near
35 uA keeps MCL off} 1230 1185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 1140 0 0 {name=l60 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1320 1140 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 1320 0 0 {name=MRF L=4 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {current density of MCL
while it clamps} 1230 1365 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1320 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 1480 0 1 {name=MRC L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode, holds the MRM
drain at the node a level} 1230 1525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 1480 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 1600 0 0 {name=MRM L=1 W=0.83 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {M_FB / 6 in triode like M_FB,
6 uA clamps M_FB near 35 uA} 1230 1645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1680 0 0 {name=l65 sig_type=std_logic lab=rs}
C {sky130_fd_pr/res_high_po.sym} 1200 1820 0 0 {name=RR[5:0] W=2.85 L=2.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1790 0 0 {name=l66 sig_type=std_logic lab=rs[5:1],rs}
C {devices/lab_pin.sym} 1200 1850 0 0 {name=l67 sig_type=std_logic lab=vss,rs[5:1]}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l68 sig_type=std_logic lab=vss}
T {six in series, six times
the M_FB degeneration} 1230 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 1140 0 0 {name=MCB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2 uA for the
cascode bias} 1530 1185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 1140 0 0 {name=l69 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1620 1140 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1540 0 0 {name=MCD L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {density of MRC at 16 uA,
its 2 uA into a is taken
up by M_FB} 1530 1585 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1540 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1640 0 0 {name=l72 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1500 1480 0 1 {name=l127 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1000 1420 0 0 {name=l128 sig_type=std_logic lab=rr}
N 2000 1000 2000 1370 {lab=vdd}
N 2000 1400 2120 1400 {lab=vss}
N 2400 1400 2280 1400 {lab=vss}
N 2000 1430 2000 1500 {lab=xt}
N 2000 1500 2200 1500 {lab=xt}
N 2200 1500 2400 1500 {lab=xt}
N 2400 1500 2400 1430 {lab=xt}
N 2200 1500 2200 1570 {lab=xt}
N 2200 1630 2200 2000 {lab=vss}
N 2200 1600 2320 1600 {lab=vss}
N 2400 1000 2400 1110 {lab=vdd}
N 2400 1140 2280 1140 {lab=vdd}
N 2600 1000 2600 1110 {lab=vdd}
N 2600 1140 2720 1140 {lab=vdd}
N 2440 1140 2500 1140 {lab=xd}
N 2500 1140 2560 1140 {lab=xd}
N 2500 1140 2500 1240 {lab=xd}
N 2500 1240 2400 1240 {lab=xd}
N 2400 1170 2400 1240 {lab=xd}
N 2400 1240 2400 1300 {lab=xd}
N 2400 1300 2400 1370 {lab=xd}
N 2600 1170 2600 1240 {lab=gcl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 1400 0 0 {name=MX1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {equal to MX2, the raise lets
go as vf passes vst} 1970 1445 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1960 1400 0 0 {name=l73 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 1400 0 1 {name=MX2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {takes the tail while
vf is below vst} 2430 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2440 1400 0 1 {name=l75 sig_type=std_logic lab=vst}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 1600 0 0 {name=MXT[4:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {2 uA per unit, 10 uA lifts the
clamp to about the final M_FB} 2230 1645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2160 1600 0 0 {name=l77 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 2320 1600 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 1500 0 0 {name=l131 sig_type=std_logic lab=xt}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 1140 0 1 {name=MXD L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {turns the raise
current around} 2370 1185 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 1140 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 1140 0 0 {name=MXO L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {adds it to the
replica current} 2630 1185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1140 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 1240 0 1 {name=l81 sig_type=std_logic lab=gcl}
C {devices/lab_pin.sym} 2400 1300 0 0 {name=l114 sig_type=std_logic lab=xd}
N 2600 1000 2900 1000 {lab=vdd}
N 2900 1000 2900 1110 {lab=vdd}
N 2900 1140 3020 1140 {lab=vdd}
N 2900 1170 2900 1240 {lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 1140 0 0 {name=MXS L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {40 uA start current into
out while vf is below vst} 2930 1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2860 1140 0 0 {name=l115 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 3020 1140 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 1240 0 1 {name=l117 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_high_po.sym} 3400 1400 0 0 {name=RS[9:0] W=0.35 L=436 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 1370 0 0 {name=l118 sig_type=std_logic lab=vs[8:1],vst,vcm}
C {devices/lab_pin.sym} 3400 1430 0 0 {name=l119 sig_type=std_logic lab=vss,vs[8:1],vst}
C {devices/lab_pin.sym} 3380 1400 0 0 {name=l120 sig_type=std_logic lab=vss}
T {vst = 0.9 vcm,
0.4 uA from vcm} 3430 1440 0 0 0.2 0.2 {}
