v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=sense}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=bottom}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=v2}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=ibn}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=ibp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 10 uA reference} -60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=M2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l5 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 280 400 0 0 {name=l6 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 320 370 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {terminates ibp} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=M16 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l9 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 580 400 0 0 {name=l10 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 620 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {copy of M1 feeds the cascode bias} 540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=M17 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l13 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 880 400 0 0 {name=l14 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 920 370 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {weak diode, vbc below the 0.7 V pin compliance} 840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=M3 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l17 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l18 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4x mirror, tail of inp/vcm pair} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=M4 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l21 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l22 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {4x mirror, tail of sense/bottom pair} 1440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=M5 L=4 W=56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l25 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l26 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l27 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {input, area set by offset} 1740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 400 0 0 {name=M6 L=4 W=56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l29 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l31 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {input, matches M5} 2040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=M7 L=4 W=56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l33 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l34 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 730 0 0 {name=l35 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 20 700 0 0 {name=l36 sig_type=std_logic lab=vss}
T {input, matches M5} -60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 700 0 0 {name=M8 L=4 W=56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 280 700 0 0 {name=l38 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 320 730 0 0 {name=l39 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 320 700 0 0 {name=l40 sig_type=std_logic lab=vss}
T {input, matches M5} 240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 700 0 0 {name=M9 L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l41 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 580 700 0 0 {name=l42 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 620 670 0 0 {name=l43 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 620 700 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {load, l=3 and R1 trade offset against the mirror pole} 540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 700 0 0 {name=M10 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 0 {name=l45 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l46 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 920 670 0 0 {name=l47 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 920 700 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {cascode, matches M_cg} 840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 700 0 0 {name=M11 L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l49 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l50 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l51 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {load, matches M9} 1140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 700 0 0 {name=Mcg L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l53 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l54 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l55 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {common gate, low gm puts the zero near 40 mhz} 1440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 700 0 0 {name=M12 L=1 W=13 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l57 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l58 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {second stage, short for speed, w sets n1 equal to nd} 1740 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 700 0 0 {name=M13 L=1 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l61 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l62 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l64 sig_type=std_logic lab=vss}
T {18x mirror, second stage load} 2040 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1 model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l65 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l66 sig_type=std_logic lab=nc}
T {c_c, bottom plate on the low-impedance node} -60 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=R1 W=1.41 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 970 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l68 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l69 sig_type=std_logic lab=vss}
T {8 kohm, 0.3 V drop halves the load share of offset} 240 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R2 W=1.41 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l71 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matches R1} 540 1060 0 0 0.2 0.2 {}
