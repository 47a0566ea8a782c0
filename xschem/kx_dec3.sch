v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand3 and inverter per output, drawn once as arrays of eight} -120 -460 0 0 0.3 0.3 {}
T {y[k] is high when a2 a1 a0 equals k} -120 -420 0 0 0.2 0.2 {}
T {nand3 pull-up, 1 um,
nd only drives the
output inverter} 30 -305 0 0 0.2 0.2 {}
T {nand3 pull-up, 1 um,
nd only drives the
output inverter} 470 -305 0 0 0.2 0.2 {}
T {nand3 pull-up, 1 um,
nd only drives the
output inverter} 910 -305 0 0 0.2 0.2 {}
T {nand3 pull-down,
3 um since three
are in series} 1260 -30 0 0 0.2 0.2 {}
T {drives 8 switch
gates and an
inverter in kx_rx} 1790 -305 0 0 0.2 0.2 {}
T {half of MPY for
equal drive} 1790 250 0 0 0.2 0.2 {}
N -120 -320 20 -320 {}
N 20 -320 140 -320 {}
N 140 -320 460 -320 {}
N 460 -320 580 -320 {}
N 580 -320 900 -320 {}
N 900 -320 1020 -320 {}
N 1020 -320 1780 -320 {}
N 1780 -320 1900 -320 {}
N -120 340 1100 340 {}
N 1100 340 1240 340 {}
N 1240 340 1780 340 {}
N 1780 340 1900 340 {}
N 20 -210 20 -320 {}
N 20 -180 140 -180 {}
N 140 -180 140 -320 {}
N 20 -150 20 -80 {}
N -20 -180 -60 -180 {}
N 460 -210 460 -320 {}
N 460 -180 580 -180 {}
N 580 -180 580 -320 {}
N 460 -150 460 -80 {}
N 420 -180 380 -180 {}
N 900 -210 900 -320 {}
N 900 -180 1020 -180 {}
N 1020 -180 1020 -320 {}
N 900 -150 900 -80 {}
N 860 -180 820 -180 {}
N 20 -80 460 -80 {}
N 460 -80 900 -80 {}
N 900 -80 1100 -80 {}
N 1100 -80 1440 -80 {}
N 1100 -30 1100 -80 {}
N 1100 30 1100 70 {}
N 1100 130 1100 170 {}
N 1100 230 1100 340 {}
N 1060 0 1020 0 {}
N 1060 100 1020 100 {}
N 1060 200 1020 200 {}
N 1100 0 1240 0 {}
N 1100 100 1240 100 {}
N 1100 200 1240 200 {}
N 1240 0 1240 100 {}
N 1240 100 1240 200 {}
N 1240 200 1240 340 {}
N 1440 -180 1740 -180 {}
N 1440 200 1740 200 {}
N 1440 -180 1440 -80 {}
N 1440 -80 1440 200 {}
N 1780 -210 1780 -320 {}
N 1780 -180 1900 -180 {}
N 1900 -180 1900 -320 {}
N 1780 230 1780 340 {}
N 1780 200 1900 200 {}
N 1900 200 1900 340 {}
N 1780 -150 1780 10 {}
N 1780 10 1780 170 {}
N 1780 10 1860 10 {}
C {devices/iopin.sym} -120 -320 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -120 340 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -20 0 0 {name=p3 lab=a[0..2]}
C {devices/ipin.sym} -120 40 0 0 {name=p4 lab=ab[0..2]}
C {devices/opin.sym} 1860 10 0 0 {name=p5 lab=y[0..7]}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l1 sig_type=std_logic lab=ab2*4,a2*4}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l2 sig_type=std_logic lab=2*(ab1*2,a1*2)}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l3 sig_type=std_logic lab=4*(ab0,a0)}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l4 sig_type=std_logic lab=ab2*4,a2*4}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l5 sig_type=std_logic lab=2*(ab1*2,a1*2)}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l6 sig_type=std_logic lab=4*(ab0,a0)}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -180 0 0 {name=MP0A,MP1A,MP2A,MP3A,MP4A,MP5A,MP6A,MP7A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -180 0 0 {name=MP0B,MP1B,MP2B,MP3B,MP4B,MP5B,MP6B,MP7B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -180 0 0 {name=MP0C,MP1C,MP2C,MP3C,MP4C,MP5C,MP6C,MP7C L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 0 0 0 {name=MN0A,MN1A,MN2A,MN3A,MN4A,MN5A,MN6A,MN7A L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 100 0 0 {name=MN0B,MN1B,MN2B,MN3B,MN4B,MN5B,MN6B,MN7B L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 200 0 0 {name=MN0C,MN1C,MN2C,MN3C,MN4C,MN5C,MN6C,MN7C L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -180 0 0 {name=MPY0,MPY1,MPY2,MPY3,MPY4,MPY5,MPY6,MPY7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 200 0 0 {name=MNY0,MNY1,MNY2,MNY3,MNY4,MNY5,MNY6,MNY7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
