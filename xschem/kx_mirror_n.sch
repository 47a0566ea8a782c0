v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 500 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 520 20 0 1 {name=p3 lab=dn}
C {devices/iopin.sym} 1980 0 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 720 360 0 0 {name=p5 lab=gn}
C {devices/ipin.sym} 1980 100 0 1 {name=p6 lab=gcn}
C {devices/iopin.sym} 1480 280 0 0 {name=p7 lab=a}
C {devices/opin.sym} 400 100 0 0 {name=p8 lab=vrefn}
C {devices/ipin.sym} 1520 330 0 1 {name=p9 lab=fbg}
C {devices/iopin.sym} 60 290 0 0 {name=p10 lab=ibn_ref}

T {reference} -100 -160 0 0 0.3 0.3 {}
T {mirror} 580 -160 0 0 0.3 0.3 {}
T {common-mode feedback} 1300 -160 0 0 0.3 0.3 {}

N -100 500 -60 500 {}
N -60 500 0 500 {}
N 0 500 320 500 {}
N 320 500 600 500 {}
N 600 500 1020 500 {}
N 1020 500 1300 500 {}
N 1300 500 1400 500 {}
N 1400 500 1900 500 {}

C {sky130_fd_pr/res_high_po.sym} 0 380 0 0 {name=R1 W=1.41 L=129 model=res_high_po spiceprefix=X mult=1}
T {30 kohm, 10 uA puts
vrefn 0.3 V above vss} 110 370 0 0 0.2 0.2 {}
N 0 410 0 500 {}
N 0 350 0 290 {}
N 0 290 0 230 {}
N 0 290 60 290 {}
N -20 380 -60 380 {}
N -60 380 -60 500 {}

C {sky130_fd_pr/res_high_po.sym} 0 200 2 1 {name=R2 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
T {10 kohm filter,
no dc current} 110 180 0 0 0.2 0.2 {}
N -20 200 -60 200 {}
N -60 200 -60 380 {}
N 0 170 0 100 {}
N 0 100 320 100 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF filter to vss} 340 135 0 0 0.2 0.2 {}
N 320 100 320 170 {}
N 320 230 320 500 {}
N 320 100 400 100 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 400 0 1 {name=MN1 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {input, 650 uA
at 0.3 V vds,
triode allowed} 480 300 0 0 0.2 0.2 {}
N 600 430 600 500 {}
N 600 400 580 400 {}
N 580 400 580 430 {}
N 580 430 600 430 {}
N 600 370 600 20 {}
N 600 20 520 20 {}

N 640 400 800 400 {}
N 800 400 980 400 {}
N 800 400 800 360 {}
N 720 360 800 360 {}
N 800 360 800 330 {}

C {sky130_fd_pr/res_high_po.sym} 800 300 0 1 {name=R3 W=1.41 L=17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 300 0 1 {name=l1 sig_type=std_logic lab=vss}
T {4 kohm zero resistor,
cancels the rhp zero
down to 10 uA} 830 222 0 0 0.2 0.2 {}
N 820 300 840 300 {}
N 800 270 800 210 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 180 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {miller capacitor
of the input loop} 820 105 0 0 0.2 0.2 {}
N 800 150 800 20 {}
N 800 20 600 20 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=MN2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {output, equal to MN1: a 1:1 copy,
since the output booster holds
a at the vds of dn} 1060 442 0 0 0.2 0.2 {}
N 1020 430 1020 500 {}
N 1020 400 1040 400 {}
N 1040 400 1040 430 {}
N 1040 430 1020 430 {}
N 1020 370 1020 280 {}
N 1020 280 1020 230 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 200 0 1 {name=MN3 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 200 0 0 {name=l2 sig_type=std_logic lab=vss}
T {cascode, out down
to 0.6 V at 650 uA} 1160 215 0 0 0.2 0.2 {}
N 1020 200 940 200 {}
N 1020 170 1020 0 {}
N 1020 0 1980 0 {}
N 1060 200 1140 200 {}
N 1140 200 1140 100 {}
N 1140 100 1900 100 {}

N 1020 280 1400 280 {}
N 1400 280 1480 280 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 330 0 1 {name=MFB L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {triode at 0.3 V, gm
within 2:1 from 60
to 140 uA} 1480 352 0 0 0.2 0.2 {}
N 1400 280 1400 300 {}
N 1440 330 1520 330 {}
N 1400 330 1300 330 {}
N 1300 330 1300 430 {}
N 1300 430 1300 500 {}
N 1400 360 1400 400 {}

C {sky130_fd_pr/res_high_po.sym} 1400 430 0 0 {name=RFB W=2.85 L=2.85 model=res_high_po spiceprefix=X mult=1}
T {about 470 ohm degeneration,
drops 50 mV} 1500 420 0 0 0.2 0.2 {}
N 1380 430 1300 430 {}
N 1400 460 1400 500 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {sets the output loop
crossover below the
booster fold pole} 1920 118 0 0 0.2 0.2 {}
N 1900 100 1900 170 {}
N 1900 230 1900 500 {}
N 1900 100 1980 100 {}
