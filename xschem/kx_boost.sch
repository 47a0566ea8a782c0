v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -1100 -720 0 0 0.4 0.4 {}
T {complementary input pairs} 700 -720 0 0 0.4 0.4 {}
T {folded cascode} 160 -720 0 0 0.4 0.4 {}
T {(mirror image)} 1500 -720 0 0 0.4 0.4 {}
N -1100 -600 -1040 -600 {lab=vdd}
N -1040 -600 -900 -600 {lab=vdd}
N -900 -600 -600 -600 {lab=vdd}
N -600 -600 -460 -600 {lab=vdd}
N -460 -600 -300 -600 {lab=vdd}
N -300 -600 -160 -600 {lab=vdd}
N -160 -600 160 -600 {lab=vdd}
N 160 -600 300 -600 {lab=vdd}
N 300 -600 1500 -600 {lab=vdd}
N 1500 -600 1640 -600 {lab=vdd}
N -1100 600 -1040 600 {lab=vss}
N -1040 600 -900 600 {lab=vss}
N -900 600 -600 600 {lab=vss}
N -600 600 -460 600 {lab=vss}
N -460 600 -300 600 {lab=vss}
N -300 600 -160 600 {lab=vss}
N -160 600 160 600 {lab=vss}
N 160 600 300 600 {lab=vss}
N 300 600 1500 600 {lab=vss}
N 1500 600 1640 600 {lab=vss}
N -900 -600 -900 -430 {lab=vdd}
N -900 -400 -1040 -400 {lab=vdd}
N -1040 -400 -1040 -600 {lab=vdd}
N -860 -400 -760 -400 {lab=ibp}
N -760 -400 -640 -400 {lab=ibp}
N -760 -400 -760 -340 {lab=ibp}
N -900 -370 -900 -340 {lab=ibp}
N -760 -340 -900 -340 {lab=ibp}
N -1100 -340 -900 -340 {lab=ibp}
N -900 600 -900 430 {lab=vss}
N -900 400 -1040 400 {lab=vss}
N -1040 400 -1040 600 {lab=vss}
N -860 400 -800 400 {lab=ibn}
N -800 400 -800 340 {lab=ibn}
N -900 370 -900 340 {lab=ibn}
N -800 340 -900 340 {lab=ibn}
N -1100 340 -900 340 {lab=ibn}
N -600 -600 -600 -430 {lab=vdd}
N -600 -400 -460 -400 {lab=vdd}
N -460 -400 -460 -600 {lab=vdd}
N -600 -370 -600 0 {lab=vnc}
N -600 0 -600 100 {lab=vnc}
N -600 100 -600 170 {lab=vnc}
N -600 0 -520 0 {lab=vnc}
N -640 200 -680 200 {lab=vnc}
N -680 200 -680 100 {lab=vnc}
N -680 100 -600 100 {lab=vnc}
N -600 200 -460 200 {lab=vss}
N -460 200 -460 600 {lab=vss}
N -600 230 -600 600 {lab=vss}
N -300 -600 -300 -430 {lab=vdd}
N -300 -400 -160 -400 {lab=vdd}
N -160 -400 -160 -600 {lab=vdd}
N -340 -400 -380 -400 {lab=vpc}
N -380 -400 -380 -300 {lab=vpc}
N -380 -300 -300 -300 {lab=vpc}
N -300 -370 -300 -300 {lab=vpc}
N -300 -300 -300 0 {lab=vpc}
N -300 0 -300 370 {lab=vpc}
N -300 0 -220 0 {lab=vpc}
N -300 400 -160 400 {lab=vss}
N -160 400 -160 600 {lab=vss}
N -300 430 -300 600 {lab=vss}
N 300 -600 300 -530 {lab=vdd}
N 300 -470 300 -400 {lab=ft1}
N 300 -400 300 -330 {lab=ft1}
N 300 -270 300 -160 {lab=mid}
N 300 -160 300 -70 {lab=mid}
N 300 -10 300 360 {lab=fb1}
N 300 360 300 430 {lab=fb1}
N 300 490 300 600 {lab=vss}
N 300 -500 160 -500 {lab=vdd}
N 300 -300 160 -300 {lab=vdd}
N 160 -300 160 -500 {lab=vdd}
N 160 -500 160 -600 {lab=vdd}
N 300 -40 160 -40 {lab=vss}
N 300 460 160 460 {lab=vss}
N 160 -40 160 460 {lab=vss}
N 160 460 160 600 {lab=vss}
N 300 -160 460 -160 {lab=mid}
N 460 -160 460 460 {lab=mid}
N 340 460 460 460 {lab=mid}
N 460 460 1460 460 {lab=mid}
N 720 -310 720 -400 {lab=ft1}
N 720 -400 300 -400 {lab=ft1}
N 1080 -310 1080 -400 {lab=ft2}
N 1080 -400 1500 -400 {lab=ft2}
N 720 -250 720 -200 {lab=tn}
N 720 -200 900 -200 {lab=tn}
N 900 -200 1080 -200 {lab=tn}
N 1080 -200 1080 -250 {lab=tn}
N 900 -200 900 -150 {lab=tn}
N 720 -280 900 -280 {lab=vss}
N 900 -280 1080 -280 {lab=vss}
N 900 -90 900 -70 {lab=vss}
N 900 -70 1040 -70 {lab=vss}
N 900 -120 1040 -120 {lab=vss}
N 1040 -120 1040 -70 {lab=vss}
N 900 90 900 70 {lab=vdd}
N 900 70 1040 70 {lab=vdd}
N 900 120 1040 120 {lab=vdd}
N 1040 120 1040 70 {lab=vdd}
N 900 150 900 200 {lab=tp}
N 720 250 720 200 {lab=tp}
N 720 200 900 200 {lab=tp}
N 900 200 940 200 {lab=tp}
N 940 200 1080 200 {lab=tp}
N 1080 200 1080 250 {lab=tp}
N 720 280 940 280 {lab=tp}
N 940 280 1080 280 {lab=tp}
N 940 280 940 200 {lab=tp}
N 720 310 720 360 {lab=fb1}
N 720 360 300 360 {lab=fb1}
N 1080 310 1080 360 {lab=fb2}
N 1080 360 1500 360 {lab=fb2}
N 1500 -600 1500 -530 {lab=vdd}
N 1500 -470 1500 -400 {lab=ft2}
N 1500 -400 1500 -330 {lab=ft2}
N 1500 -270 1500 -160 {lab=out}
N 1500 -160 1500 -70 {lab=out}
N 1500 -10 1500 360 {lab=fb2}
N 1500 360 1500 430 {lab=fb2}
N 1500 490 1500 600 {lab=vss}
N 1500 -500 1640 -500 {lab=vdd}
N 1500 -300 1640 -300 {lab=vdd}
N 1640 -300 1640 -500 {lab=vdd}
N 1640 -500 1640 -600 {lab=vdd}
N 1500 -40 1640 -40 {lab=vss}
N 1500 460 1640 460 {lab=vss}
N 1640 -40 1640 460 {lab=vss}
N 1640 460 1640 600 {lab=vss}
N 1500 -160 1800 -160 {lab=out}
C {devices/iopin.sym} -1100 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1100 600 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -1100 -120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1100 -80 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1800 -160 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -1100 340 0 1 {name=p6 lab=ibn}
C {devices/iopin.sym} -1100 -340 0 1 {name=p7 lab=ibp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -880 -400 0 1 {name=MP0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {ibp diode, one 8/1 unit} -1090 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -880 400 0 1 {name=MN0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {ibn diode, one 4/1 unit} -1090 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -620 -400 0 0 {name=MP4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {10 uA into MN3} -590 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -620 200 0 0 {name=MN3 L=2.4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {weak diode, fb nodes
near 0.3 V} -590 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -520 0 0 1 {name=l1 sig_type=std_logic lab=vnc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -400 0 0 {name=MP5 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak diode, ft nodes
near vdd - 0.35 V} -290 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 400 0 0 {name=MN2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {10 uA into MP5} -290 445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 400 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -220 0 0 1 {name=l3 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -500 0 1 {name=MP2 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {40 uA fold source, four units of MP0} 140 -505 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -500 0 1 {name=l4 sig_type=std_logic lab=ibp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -300 0 1 {name=MP8 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {fold cascode, wide for
0.15 V vdsat at 15 to 35 uA} 140 -305 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l5 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -40 0 1 {name=MN6 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror cascode, L 2 for
output resistance} 140 -45 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -40 0 1 {name=l6 sig_type=std_logic lab=vnc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 460 0 1 {name=MN8 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {low-voltage mirror at 0.3 V vds,
15 to 55 uA} 140 455 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -280 0 0 {name=MN4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {n pair for inputs near vdd,
L 4 holds gm near 60 uS} 630 -270 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -280 0 0 {name=l7 sig_type=std_logic lab=inp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -280 0 1 {name=MN5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {n pair for inputs near vdd,
L 4 holds gm near 60 uS} 1170 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l8 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -120 0 0 {name=MN1 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {40 uA tail, four units of MN0} 810 -115 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -120 0 0 {name=l10 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1040 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 120 0 0 {name=MP1 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {40 uA tail, four units of MP0} 810 125 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 860 120 0 0 {name=l12 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 280 0 0 {name=MP6 L=4 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {p pair for inputs near vss,
own well at tp, gm near 60 uS} 730 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 280 0 0 {name=l14 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 280 0 1 {name=MP7 L=4 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {p pair for inputs near vss,
own well at tp, gm near 60 uS} 1070 320 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l15 sig_type=std_logic lab=inn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -500 0 0 {name=MP3 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {40 uA fold source, four units of MP0} 1660 -505 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -500 0 0 {name=l16 sig_type=std_logic lab=ibp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -300 0 0 {name=MP9 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {fold cascode, wide for
0.15 V vdsat at 15 to 35 uA} 1660 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l17 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -40 0 0 {name=MN7 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror cascode, L 2 for
output resistance} 1660 -45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -40 0 0 {name=l18 sig_type=std_logic lab=vnc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 460 0 0 {name=MN9 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {low-voltage mirror at 0.3 V vds,
15 to 55 uA} 1660 455 0 0 0.2 0.2 {}
