v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=dn}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=gn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=gcn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=a}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vrefn}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=fbg}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=ibn_ref}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0D lab=dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0G lab=gn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0S lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0B lab=vss}
T {input, 650 uA at 0.3 v vds, triode allowed} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 0 0 0 {name=MN2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l1D lab=a}
C {devices/lab_pin.sym} 340 0 0 0 {name=l1G lab=gn}
C {devices/lab_pin.sym} 380 30 0 0 {name=l1S lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1B lab=vss}
T {output, matches MN1, triode allowed} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=MN3 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l2D lab=out}
C {devices/lab_pin.sym} 700 0 0 0 {name=l2G lab=gcn}
C {devices/lab_pin.sym} 740 30 0 0 {name=l2S lab=a}
C {devices/lab_pin.sym} 740 0 0 0 {name=l2B lab=vss}
T {cascode, out down to 0.6 v at 650 uA} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 0 0 0 {name=MFB L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l3D lab=a}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l3G lab=fbg}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l3S lab=sfb}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l3B lab=vss}
T {triode at 0.3 v, gm within 2:1 from 60 to 140 uA} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=RFB W=2.85 L=2.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l4P lab=sfb}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l4M lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l4B lab=vss}
T {about 470 ohm degeneration, drops 50 mV} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R1 W=1.41 L=129 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l5P lab=ibn_ref}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l5M lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l5B lab=vss}
T {30 kohm, vrefn 0.3 v above vss} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R2 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6P lab=ibn_ref}
C {devices/lab_pin.sym} 0 290 0 0 {name=l6M lab=vrefn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l6B lab=vss}
T {10 kohm filter, no dc current} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 260 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 0 {name=l7c0 lab=vrefn}
C {devices/lab_pin.sym} 360 290 0 0 {name=l7c1 lab=vss}
T {0.5 pF filter to vss} 300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 260 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 0 {name=l8c0 lab=dn}
C {devices/lab_pin.sym} 720 290 0 0 {name=l8c1 lab=cz}
T {miller capacitor of the input loop} 660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 260 0 0 {name=R3 W=1.41 L=17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l9P lab=cz}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l9M lab=gn}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l9B lab=vss}
T {4 kohm zero resistor, cancels the rhp zero down to 10 uA} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 260 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l10c0 lab=gcn}
C {devices/lab_pin.sym} 1440 290 0 0 {name=l10c1 lab=vss}
T {sets the output loop crossover below the booster fold pole} 1380 310 0 0 0.2 0.2 {}
