v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -200 -560 0 0 0.3 0.3 {}
T {differential-difference input with cascoded mirror load} 560 -560 0 0 0.3 0.3 {}
T {second stage} 2100 -560 0 0 0.3 0.3 {}
T {bias diode for the
10 uA ibn reference} 30 345 0 0 0.2 0.2 {}
T {weak diode, vbc near
0.65 V leaves M9 and
M11 their vsd} 330 -465 0 0 0.2 0.2 {}
T {copy of M1, feeds
the vbc diode} 330 345 0 0 0.2 0.2 {}
T {load, l=3 and R1
trade offset against
the mirror pole} 600 -340 0 0 0.2 0.2 {}
T {cascode, equal to
Mcg so M9 and M11
see the same vsd} 600 -210 0 0 0.2 0.2 {}
T {8 kohm, the 0.3 V
drop halves the load
share of offset} 960 -470 0 0 0.2 0.2 {}
T {degenerates M11,
equal to R1 so the
mirror copies 1:1} 1560 -470 0 0 0.2 0.2 {}
T {load, equal to M9
for a 1:1 mirror} 1560 -350 0 0 0.2 0.2 {}
T {common gate, low gm
puts the zero near
40 MHz} 1560 -130 0 0 0.2 0.2 {}
T {c_c, bottom plate on
the low-impedance node} 1830 -225 0 0 0.2 0.2 {}
T {equal to M5, so the
pair is balanced at
zero input} 630 -40 0 0 0.2 0.2 {}
T {equal to M5, so the
pair is balanced at
zero input} 1030 -40 0 0 0.2 0.2 {}
T {input, area set
by offset} 1430 -40 0 0 0.2 0.2 {}
T {equal to M5, so the
pair is balanced at
zero input} 1830 -40 0 0 0.2 0.2 {}
T {4x of M18, tail of
the inp and vcm pair} 830 245 0 0 0.2 0.2 {}
T {4x of M18, tail of the
sense and bottom pair} 1630 245 0 0 0.2 0.2 {}
T {second stage, short
for speed, w sets n1
equal to nd} 2230 -465 0 0 0.2 0.2 {}
T {18x mirror,
second stage load} 2230 305 0 0 0.2 0.2 {}
N -200 -480 320 -480 {}
N 320 -480 440 -480 {}
N 440 -480 760 -480 {}
N 760 -480 880 -480 {}
N 880 -480 1420 -480 {}
N 1420 -480 1540 -480 {}
N 1540 -480 2220 -480 {}
N 2220 -480 2340 -480 {}
N -200 440 20 440 {}
N 20 440 140 440 {}
N 140 440 320 440 {}
N 320 440 440 440 {}
N 440 440 820 440 {}
N 820 440 940 440 {}
N 940 440 1620 440 {}
N 1620 440 1740 440 {}
N 1740 440 2220 440 {}
N 2220 440 2340 440 {}
N 20 330 20 440 {}
N 20 300 140 300 {}
N 140 300 140 440 {}
N 20 270 20 200 {}
N -40 200 20 200 {}
N -40 200 -40 300 {}
N -40 300 -20 300 {}
N -200 200 -120 200 {}
N -120 200 -40 200 {}
N -120 200 -120 230 {}
N -120 290 -120 320 {}
N 20 200 240 200 {}
N 240 200 240 300 {}
N 240 300 280 300 {}
N 320 -330 320 -480 {}
N 320 -300 440 -300 {}
N 440 -300 440 -480 {}
N 320 -270 320 -220 {}
N 320 -220 260 -220 {}
N 260 -220 260 -300 {}
N 260 -300 280 -300 {}
N 320 -220 320 0 {}
N 320 0 320 270 {}
N 320 0 380 0 {}
N 320 330 320 440 {}
N 320 300 440 300 {}
N 440 300 440 440 {}
N 880 -430 880 -480 {}
N 880 -370 880 -330 {}
N 880 -300 760 -300 {}
N 760 -300 760 -480 {}
N 880 -180 760 -180 {}
N 760 -180 760 -300 {}
N 880 -270 880 -210 {}
N 880 -150 880 -100 {}
N 1420 -430 1420 -480 {}
N 1420 -370 1420 -330 {}
N 1420 -300 1540 -300 {}
N 1540 -300 1540 -480 {}
N 1420 -180 1540 -180 {}
N 920 -300 1150 -300 {}
N 1150 -300 1380 -300 {}
N 920 -180 1060 -180 {}
N 1060 -180 1380 -180 {}
N 1060 -180 1060 -140 {}
N 1150 -100 1150 -300 {}
N 620 -100 880 -100 {}
N 880 -100 1020 -100 {}
N 1020 -100 1150 -100 {}
N 620 30 620 -100 {}
N 1020 30 1020 -100 {}
N 1420 -270 1420 -240 {}
N 1420 -240 1420 -210 {}
N 1420 -240 1700 -240 {}
N 1700 -240 1800 -240 {}
N 1800 -240 1800 -270 {}
N 1800 -330 1800 -380 {}
N 1800 -380 2080 -380 {}
N 2080 -380 2080 -240 {}
N 2080 -240 2220 -240 {}
N 1420 -150 1420 -60 {}
N 1420 -60 1420 30 {}
N 1420 -60 1820 -60 {}
N 1820 30 1820 -60 {}
N 1820 -60 2000 -60 {}
N 2000 -60 2120 -60 {}
N 2120 -60 2120 -300 {}
N 2120 -300 2180 -300 {}
N 580 60 520 60 {}
N 980 60 920 60 {}
N 1380 60 1320 60 {}
N 1780 60 1720 60 {}
N 620 60 740 60 {}
N 1020 60 1140 60 {}
N 1420 60 1540 60 {}
N 1820 60 1940 60 {}
N 620 90 620 140 {}
N 620 140 700 140 {}
N 700 140 820 140 {}
N 820 140 1420 140 {}
N 1420 90 1420 140 {}
N 1020 90 1020 190 {}
N 1020 190 1300 190 {}
N 1300 190 1620 190 {}
N 1620 190 1820 190 {}
N 1820 90 1820 190 {}
N 820 270 820 140 {}
N 1620 270 1620 190 {}
N 820 330 820 370 {}
N 820 430 820 440 {}
N 820 300 940 300 {}
N 940 300 940 440 {}
N 780 300 740 300 {}
N 1620 330 1620 370 {}
N 1620 430 1620 440 {}
N 1620 300 1740 300 {}
N 1740 300 1740 440 {}
N 1580 300 1540 300 {}
N 2220 -330 2220 -480 {}
N 2220 -300 2340 -300 {}
N 2340 -300 2340 -480 {}
N 2220 -270 2220 -240 {}
N 2220 -240 2220 0 {}
N 2220 0 2220 230 {}
N 2220 0 2300 0 {}
N 2300 0 2400 0 {}
N 2220 290 2220 440 {}
N 2220 260 2340 260 {}
N 2340 260 2340 440 {}
N 2180 260 2140 260 {}
C {devices/iopin.sym} -200 -480 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 440 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 1320 60 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 520 60 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 920 60 0 0 {name=p5 lab=sense}
C {devices/ipin.sym} 1720 60 0 0 {name=p6 lab=bottom}
C {devices/opin.sym} 2400 0 0 0 {name=p7 lab=v2}
C {devices/ipin.sym} -200 200 0 0 {name=p8 lab=ibn}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l2 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 740 300 0 0 {name=l3 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l4 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 2140 260 0 0 {name=l5 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 740 60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 -180 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -400 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M17 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=M16 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 880 -400 0 0 {name=R1 W=1.41 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 1 {name=M9 L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -180 0 1 {name=M10 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1420 -400 0 0 {name=R2 W=1.41 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -300 0 0 {name=M11 L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -180 0 0 {name=Mcg L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 60 0 0 {name=M6 L=4 W=56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 60 0 0 {name=M7 L=4 W=56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 60 0 0 {name=M5 L=4 W=56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 60 0 0 {name=M8 L=4 W=56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=M3 L=5 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=M4 L=5 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=C1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -300 0 0 {name=M12 L=1 W=13 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 260 0 0 {name=M13 L=1 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {tail reference} -640 -560 0 0 0.3 0.3 {}
T {copy of M17, 10 uA
into the tail diode} -480 -360 0 0 0.2 0.2 {}
T {long and degenerated, so
the two tails match to
1 % at 3 sigma} -480 250 0 0 0.2 0.2 {}
T {four copies of R3
in parallel} 850 385 0 0 0.2 0.2 {}
T {four copies of R3
in parallel} 1650 385 0 0 0.2 0.2 {}
N -520 -330 -520 -380 {}
N -520 -300 -440 -300 {}
N -440 -300 -440 -380 {}
N -520 -380 -440 -380 {}
N -560 -300 -600 -300 {}
N -520 -270 -520 200 {}
N -520 200 -520 270 {}
N -560 300 -600 300 {}
N -600 300 -600 200 {}
N -600 200 -520 200 {}
N -600 200 -640 200 {}
N -520 300 -440 300 {}
N -440 300 -440 460 {}
N -520 330 -520 370 {}
N -520 430 -520 460 {}
N -520 460 -440 460 {}
N -540 400 -580 400 {}
N 800 400 760 400 {}
N 1600 400 1560 400 {}
C {devices/lab_pin.sym} -520 -380 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -600 -300 0 0 {name=l20 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -640 200 0 0 {name=l21 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} -440 460 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 400 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -540 -300 0 0 {name=M2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -540 300 0 0 {name=M18 L=5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -520 400 0 0 {name=R3 W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 820 400 0 0 {name=R4[3:0] W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1620 400 0 0 {name=R5[3:0] W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 260 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 320 0 0 {name=l26 sig_type=std_logic lab=vss}
T {1.8 pF holds ibn, so the
second stage swing does
not move M13 and M16} -330 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 140 0 0 {name=l27 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l28 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 1150 -100 0 0 {name=l29 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2000 -60 0 0 {name=l30 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1700 -240 0 0 {name=l31 sig_type=std_logic lab=nc}
