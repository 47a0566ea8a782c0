v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {string, 200 ohm from x to vrx} -200 -660 0 0 0.3 0.3 {}
T {sense tree} 1080 -660 0 0 0.3 0.3 {}
T {select inverters} 1060 440 0 0 0.3 0.3 {}
T {upper block, 6 units
of 490 ohm in parallel,
80 ohm with the
divider across it} -200 -460 0 0 0.2 0.2 {}
T {lower block, 8 units
of 960 ohm in parallel,
120 ohm} -200 -250 0 0 0.2 0.2 {}
T {tap divider, 63 segments
of three 128 ohm units from
tap0 to x, the shortest
drawn unit} 300 -620 0 0 0.2 0.2 {}
T {first level, eight groups
of eight, each switch
enabled by its own
sel_lo and sel_hi} 1120 -360 0 0 0.2 0.2 {}
T {enable = sel_lo and sel_hi,
so only the selected first-
level switch is on and the
other mid nodes float} 1570 -540 0 0 0.2 0.2 {}
N 1390 -450 1350 -450 {bus=true}
N 1390 -410 1350 -410 {bus=true}
N 1510 -450 1550 -450 {bus=true}
N 1510 -410 1550 -410 {bus=true}
N 1450 -490 1450 -520 {}
N 1450 -370 1450 -340 {}
C {kx_and2.sym} 1450 -430 0 0 {name=xand[0..63]}
C {devices/lab_pin.sym} 1350 -450 0 0 {name=l27 sig_type=std_logic lab=8*sel_lob[0..7]}
C {devices/lab_pin.sym} 1350 -410 0 0 {name=l28 sig_type=std_logic lab=sel_hib[0..7]*8}
C {devices/lab_pin.sym} 1550 -450 0 1 {name=l29 sig_type=std_logic lab=lo_en[0..63]}
C {devices/lab_pin.sym} 1550 -410 0 1 {name=l30 sig_type=std_logic lab=lo_enb[0..63]}
C {devices/lab_pin.sym} 1450 -520 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1450 -340 0 0 {name=l32 sig_type=std_logic lab=vss}
T {second level,
sel_hi picks the group} 1720 -360 0 0 0.2 0.2 {}
T {kelvin path, always on,
two switches in series
as in the sense path} 1000 330 0 0 0.2 0.2 {}
T {drives 8 inputs of
the enable gates} 1230 505 0 0 0.2 0.2 {}
T {half of the pmos
for equal drive} 1230 840 0 0 0.2 0.2 {}
T {drives one switch
gate and 8 inputs
of the enable gates} 1830 505 0 0 0.2 0.2 {}
T {half of the pmos
for equal drive} 1830 840 0 0 0.2 0.2 {}
N -200 -500 100 -500 {}
N 100 -500 100 -430 {}
N 80 -400 40 -400 {}
N 100 -370 100 -300 {}
N 100 -300 100 -230 {}
N 80 -200 40 -200 {}
N 100 -170 100 0 {}
N -200 0 100 0 {}
N 100 0 900 0 {}
N 300 -430 300 -480 {bus=true}
N 500 -430 500 -480 {bus=true}
N 700 -430 700 -480 {bus=true}
N 300 -480 500 -480 {bus=true}
N 500 -480 700 -480 {bus=true}
N 700 -480 760 -480 {bus=true}
N 300 -370 300 -320 {bus=true}
N 500 -370 500 -320 {bus=true}
N 700 -370 700 -320 {bus=true}
N 300 -320 500 -320 {bus=true}
N 500 -320 700 -320 {bus=true}
N 700 -320 760 -320 {bus=true}
N 280 -400 240 -400 {}
N 480 -400 440 -400 {}
N 680 -400 640 -400 {}
N 1140 -220 1080 -220 {bus=true}
N 1140 -180 1080 -180 {bus=true}
N 1260 -220 1320 -220 {bus=true}
N 1260 -180 1320 -180 {bus=true}
N 1740 -220 1680 -220 {bus=true}
N 1740 -180 1680 -180 {bus=true}
N 1860 -180 1920 -180 {bus=true}
N 1860 -220 2100 -220 {}
N 2100 -220 2200 -220 {}
N 900 0 900 180 {}
N 900 180 1140 180 {}
N 1140 220 1100 220 {}
N 1260 220 1300 220 {}
N 1260 180 1400 180 {}
N 1400 180 1540 180 {}
N 1540 220 1500 220 {}
N 1660 220 1700 220 {}
N 1660 180 2100 180 {}
N 2100 180 2200 180 {}
N 900 500 1220 500 {}
N 1220 500 1340 500 {}
N 1340 500 1820 500 {}
N 1820 500 1940 500 {}
N 900 900 1220 900 {}
N 1220 900 1340 900 {}
N 1340 900 1820 900 {}
N 1820 900 1940 900 {}
N 1220 570 1220 500 {}
N 1220 600 1340 600 {}
N 1340 600 1340 500 {}
N 1220 830 1220 900 {}
N 1220 800 1340 800 {}
N 1340 800 1340 900 {}
N 1180 600 1140 600 {bus=true}
N 1140 600 1140 700 {bus=true}
N 1140 700 1140 800 {bus=true}
N 1140 800 1180 800 {bus=true}
N 1140 700 1060 700 {bus=true}
N 1220 630 1220 700 {bus=true}
N 1220 700 1220 770 {bus=true}
N 1220 700 1300 700 {bus=true}
N 1820 570 1820 500 {}
N 1820 600 1940 600 {}
N 1940 600 1940 500 {}
N 1820 830 1820 900 {}
N 1820 800 1940 800 {}
N 1940 800 1940 900 {}
N 1780 600 1740 600 {bus=true}
N 1740 600 1740 700 {bus=true}
N 1740 700 1740 800 {bus=true}
N 1740 800 1780 800 {bus=true}
N 1740 700 1660 700 {bus=true}
N 1820 630 1820 700 {bus=true}
N 1820 700 1820 770 {bus=true}
N 1820 700 1900 700 {bus=true}
N 100 170 100 140 {}
N 100 230 100 260 {}
N 80 200 40 200 {}
N 100 370 100 340 {bus=true}
N 100 430 100 460 {bus=true}
N 80 400 40 400 {}
N 400 170 400 140 {}
N 400 230 400 260 {}
N 380 200 340 200 {}
N 400 370 400 340 {bus=true}
N 400 430 400 460 {bus=true}
N 380 400 340 400 {}
T {well bias, equal units: pwb = 7/8 vrx
and nwb = vrx + (vdd - vrx) / 7, so
no switch junction is forward biased
at a tap from 1.47 to 1.73 V} -200 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 200 0 0 {name=RPW L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 400 0 0 {name=RPS[1..7] L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 200 0 0 {name=RNW L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=RNS[1..6] L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 140 0 0 {name=l33 sig_type=std_logic lab=vrx}
C {devices/lab_pin.sym} 100 260 0 0 {name=l34 sig_type=std_logic lab=pwb}
C {devices/lab_pin.sym} 40 200 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 340 0 0 {name=l36 sig_type=std_logic lab=pwb,ps[1..6]}
C {devices/lab_pin.sym} 100 460 0 0 {name=l37 sig_type=std_logic lab=ps[1..6],vss}
C {devices/lab_pin.sym} 40 400 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 140 0 0 {name=l39 sig_type=std_logic lab=nwb}
C {devices/lab_pin.sym} 400 260 0 0 {name=l40 sig_type=std_logic lab=vrx}
C {devices/lab_pin.sym} 340 200 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 340 0 0 {name=l42 sig_type=std_logic lab=vdd,ns[1..5]}
C {devices/lab_pin.sym} 400 460 0 0 {name=l43 sig_type=std_logic lab=ns[1..5],nwb}
C {devices/lab_pin.sym} 340 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -140 0 0 {name=l45 sig_type=std_logic lab=pwb}
C {devices/lab_pin.sym} 1200 -260 0 0 {name=l46 sig_type=std_logic lab=nwb}
C {devices/lab_pin.sym} 1800 -140 0 0 {name=l47 sig_type=std_logic lab=pwb}
C {devices/lab_pin.sym} 1800 -260 0 0 {name=l48 sig_type=std_logic lab=nwb}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l49 sig_type=std_logic lab=pwb}
C {devices/lab_pin.sym} 1200 140 0 0 {name=l50 sig_type=std_logic lab=nwb}
C {devices/lab_pin.sym} 1600 260 0 0 {name=l51 sig_type=std_logic lab=pwb}
C {devices/lab_pin.sym} 1600 140 0 0 {name=l52 sig_type=std_logic lab=nwb}
C {devices/iopin.sym} 900 500 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 900 900 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -500 0 1 {name=p3 lab=x}
C {devices/iopin.sym} -200 0 0 1 {name=p4 lab=vrx}
C {devices/opin.sym} 2200 -220 0 0 {name=p5 lab=sense}
C {devices/opin.sym} 2200 180 0 0 {name=p6 lab=bottom}
C {devices/ipin.sym} 1660 700 0 0 {name=p7 lab=sel_hi[0..7]}
C {devices/ipin.sym} 1060 700 0 0 {name=p8 lab=sel_lo[0..7]}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l2 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -480 0 1 {name=l4 sig_type=std_logic lab=tap[1..62],x}
C {devices/lab_pin.sym} 760 -320 0 1 {name=l5 sig_type=std_logic lab=tap[0..62]}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=l9 sig_type=std_logic lab=tap[0..62],x}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l10 sig_type=std_logic lab=lo_en[0..63]}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l11 sig_type=std_logic lab=mid[0..7]*8}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l12 sig_type=std_logic lab=lo_enb[0..63]}
C {devices/lab_pin.sym} 1680 -220 0 0 {name=l13 sig_type=std_logic lab=mid[0..7]}
C {devices/lab_pin.sym} 1680 -180 0 0 {name=l14 sig_type=std_logic lab=sel_hi[0..7]}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l15 sig_type=std_logic lab=sel_hib[0..7]}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 700 0 1 {name=l20 sig_type=std_logic lab=sel_lob[0..7]}
C {devices/lab_pin.sym} 1900 700 0 1 {name=l21 sig_type=std_logic lab=sel_hib[0..7]}
C {sky130_fd_pr/res_high_po.sym} 100 -400 0 0 {name=RUP[0..5] W=5.73 L=7.447 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=RLO[0..7] W=5.73 L=15.665 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=RDA[1..63] W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=RDB[1..63] W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -400 0 0 {name=RDC[1..63] W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {kx_tg.sym} 1200 -200 0 0 {name=xlo[0..63]}
C {kx_tg.sym} 1800 -200 0 0 {name=xhi[0..7]}
C {kx_tg.sym} 1200 200 0 0 {name=xkb0}
C {kx_tg.sym} 1600 200 0 0 {name=xkb1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=MPSlo[0..7] L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MNSlo[0..7] L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=MPShi[0..7] L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 800 0 0 {name=MNShi[0..7] L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
