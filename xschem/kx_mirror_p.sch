v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -500 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -40 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 520 -20 0 1 {name=p3 lab=dp}
C {devices/iopin.sym} 1980 0 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 720 -360 0 0 {name=p5 lab=gp}
C {devices/ipin.sym} 1980 -100 0 1 {name=p6 lab=gc}
C {devices/iopin.sym} 1480 -280 0 0 {name=p7 lab=bp}
C {devices/opin.sym} 400 -100 0 0 {name=p8 lab=vrefp}
C {devices/iopin.sym} 60 -290 0 0 {name=p9 lab=ibp_ref}
C {devices/iopin.sym} 1700 -340 0 0 {name=p10 lab=ibp_pre}

T {reference} -100 -620 0 0 0.3 0.3 {}
T {mirror} 580 -620 0 0 0.3 0.3 {}
T {pre-bias} 1380 -620 0 0 0.3 0.3 {}

N -100 -500 0 -500 {}
N 0 -500 320 -500 {}
N 320 -500 600 -500 {}
N 600 -500 1020 -500 {}
N 1020 -500 1400 -500 {}
N 1400 -500 1620 -500 {}
N 1620 -500 1900 -500 {}

C {sky130_fd_pr/res_high_po.sym} 0 -380 0 0 {name=R1 W=1.41 L=129 model=res_high_po spiceprefix=X mult=1}
T {30 kohm, 10 uA puts
vrefp 0.3 V below vdd} 110 -420 0 0 0.2 0.2 {}
N 0 -500 0 -410 {}
N 0 -350 0 -290 {}
N 0 -290 0 -230 {}
N 0 -290 60 -290 {}
N -20 -380 -60 -380 {}
N -60 -380 -60 -200 {}

C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R2 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
T {10 kohm filter,
no dc current} 110 -230 0 0 0.2 0.2 {}
N -20 -200 -60 -200 {}
N -60 -200 -60 -40 {}
N -60 -40 -100 -40 {}
N 0 -170 0 -100 {}
N 0 -100 320 -100 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -200 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF filter to vdd} 340 -160 0 0 0.2 0.2 {}
N 320 -500 320 -230 {}
N 320 -170 320 -100 {}
N 320 -100 400 -100 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -400 0 1 {name=MP1 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {input, 650 uA
at 0.3 V vsd,
triode allowed} 480 -340 0 0 0.2 0.2 {}
N 600 -500 600 -430 {}
N 600 -400 580 -400 {}
N 580 -400 580 -430 {}
N 580 -430 600 -430 {}
N 600 -370 600 -20 {}
N 600 -20 520 -20 {}

N 640 -400 800 -400 {}
N 800 -400 980 -400 {}
N 800 -400 800 -360 {}
N 720 -360 800 -360 {}
N 800 -360 800 -330 {}

C {sky130_fd_pr/res_high_po.sym} 800 -300 0 1 {name=R3 W=1.41 L=17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l1 sig_type=std_logic lab=vss}
T {4 kohm zero resistor,
cancels the rhp zero
down to 10 uA} 830 -262 0 0 0.2 0.2 {}
N 820 -300 840 -300 {}
N 800 -270 800 -210 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -180 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {miller capacitor
of the input loop} 820 -140 0 0 0.2 0.2 {}
N 800 -150 800 -20 {}
N 800 -20 600 -20 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MP2 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {output, equal to MP1: a 1:1 copy,
since the output booster holds
bp at the vsd of dp} 1060 -485 0 0 0.2 0.2 {}
N 1020 -500 1020 -430 {}
N 1020 -400 1040 -400 {}
N 1040 -400 1040 -430 {}
N 1040 -430 1020 -430 {}
N 1020 -370 1020 -280 {}
N 1020 -280 1020 -230 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -200 0 1 {name=MP3 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l2 sig_type=std_logic lab=vdd}
T {cascode, out up
to 2.4 V at 650 uA} 1160 -250 0 0 0.2 0.2 {}
N 1020 -200 940 -200 {}
N 1020 -170 1020 0 {}
N 1020 0 1980 0 {}
N 1060 -200 1140 -200 {}
N 1140 -200 1140 -100 {}
N 1140 -100 1900 -100 {}

N 1020 -280 1400 -280 {}
N 1400 -280 1480 -280 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 -400 0 1 {name=MP4 L=1 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {100 uA into bp: twelve units
of MP5 give 120 uA in saturation,
less at the 0.3 V vsd of bp} 1420 -250 0 0 0.2 0.2 {}
N 1400 -500 1400 -430 {}
N 1400 -400 1380 -400 {}
N 1380 -400 1380 -430 {}
N 1380 -430 1400 -430 {}
N 1400 -370 1400 -280 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=MP5 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {10 uA diode,
the unit of MP4} 1660 -485 0 0 0.2 0.2 {}
N 1620 -500 1620 -430 {}
N 1620 -400 1640 -400 {}
N 1640 -400 1640 -430 {}
N 1640 -430 1620 -430 {}
N 1440 -400 1510 -400 {}
N 1510 -400 1580 -400 {}
N 1620 -370 1620 -340 {}
N 1620 -340 1510 -340 {}
N 1510 -340 1510 -400 {}
N 1620 -340 1700 -340 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -200 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {sets the output loop
crossover below the
booster fold pole} 1920 -160 0 0 0.2 0.2 {}
N 1900 -500 1900 -230 {}
N 1900 -170 1900 -100 {}
N 1900 -100 1980 -100 {}
