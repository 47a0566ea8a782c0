v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ibn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=ibp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0D lab=ibn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0G lab=ibn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0S lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0B lab=vss}
T {10 uA bias diode} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 0 0 0 {name=MN1 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l1D lab=tn}
C {devices/lab_pin.sym} 340 0 0 0 {name=l1G lab=ibn}
C {devices/lab_pin.sym} 380 30 0 0 {name=l1S lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1B lab=vss}
T {40 uA tail, four units} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=MN2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l2D lab=vpc}
C {devices/lab_pin.sym} 700 0 0 0 {name=l2G lab=ibn}
C {devices/lab_pin.sym} 740 30 0 0 {name=l2S lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l2B lab=vss}
T {10 uA for the p cascode bias} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 0 0 0 {name=MP0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l3D lab=ibp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l3G lab=ibp}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l3S lab=vdd}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l3B lab=vdd}
T {10 uA bias diode} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=MP1 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l4D lab=tp}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l4G lab=ibp}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l4S lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l4B lab=vdd}
T {40 uA tail, four units} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MP2 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l5D lab=ft1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l5G lab=ibp}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l5S lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l5B lab=vdd}
T {40 uA fold source} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=MP3 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l6D lab=ft2}
C {devices/lab_pin.sym} -20 260 0 0 {name=l6G lab=ibp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6S lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l6B lab=vdd}
T {40 uA fold source} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 260 0 0 {name=MP4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 290 0 0 {name=l7D lab=vnc}
C {devices/lab_pin.sym} 340 260 0 0 {name=l7G lab=ibp}
C {devices/lab_pin.sym} 380 230 0 0 {name=l7S lab=vdd}
C {devices/lab_pin.sym} 380 260 0 0 {name=l7B lab=vdd}
T {10 uA for the n cascode bias} 300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 260 0 0 {name=MP5 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 0 {name=l8D lab=vpc}
C {devices/lab_pin.sym} 700 260 0 0 {name=l8G lab=vpc}
C {devices/lab_pin.sym} 740 230 0 0 {name=l8S lab=vdd}
C {devices/lab_pin.sym} 740 260 0 0 {name=l8B lab=vdd}
T {weak diode, fold nodes near vdd - 0.35 v} 660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 260 0 0 {name=MN3 L=2.4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l9D lab=vnc}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l9G lab=vnc}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l9S lab=vss}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l9B lab=vss}
T {weak diode, fold nodes near 0.3 v} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 260 0 0 {name=MN4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l10D lab=ft1}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l10G lab=inp}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l10S lab=tn}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l10B lab=vss}
T {n pair for inputs near vdd, long so gm stays near 50 uS} 1380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 260 0 0 {name=MN5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l11D lab=ft2}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l11G lab=inn}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l11S lab=tn}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l11B lab=vss}
T {n pair for inputs near vdd, long so gm stays near 50 uS} 1740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MP6 L=4 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l12D lab=fb1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l12G lab=inp}
C {devices/lab_pin.sym} 20 490 0 0 {name=l12S lab=tp}
C {devices/lab_pin.sym} 20 520 0 0 {name=l12B lab=tp}
T {p pair for inputs near vss, own well, gm near 50 uS} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 520 0 0 {name=MP7 L=4 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 550 0 0 {name=l13D lab=fb2}
C {devices/lab_pin.sym} 340 520 0 0 {name=l13G lab=inn}
C {devices/lab_pin.sym} 380 490 0 0 {name=l13S lab=tp}
C {devices/lab_pin.sym} 380 520 0 0 {name=l13B lab=tp}
T {p pair for inputs near vss, own well, gm near 50 uS} 300 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 520 0 0 {name=MP8 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 550 0 0 {name=l14D lab=mid}
C {devices/lab_pin.sym} 700 520 0 0 {name=l14G lab=vpc}
C {devices/lab_pin.sym} 740 490 0 0 {name=l14S lab=ft1}
C {devices/lab_pin.sym} 740 520 0 0 {name=l14B lab=vdd}
T {fold cascode} 660 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 520 0 0 {name=MP9 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 550 0 0 {name=l15D lab=out}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l15G lab=vpc}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l15S lab=ft2}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l15B lab=vdd}
T {fold cascode} 1020 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 520 0 0 {name=MN6 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 490 0 0 {name=l16D lab=mid}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l16G lab=vnc}
C {devices/lab_pin.sym} 1460 550 0 0 {name=l16S lab=fb1}
C {devices/lab_pin.sym} 1460 520 0 0 {name=l16B lab=vss}
T {mirror cascode} 1380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 520 0 0 {name=MN7 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l17D lab=out}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l17G lab=vnc}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l17S lab=fb2}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l17B lab=vss}
T {mirror cascode} 1740 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=MN8 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l18D lab=fb1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l18G lab=mid}
C {devices/lab_pin.sym} 20 810 0 0 {name=l18S lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l18B lab=vss}
T {low-voltage cascode mirror, 20 to 60 uA} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 780 0 0 {name=MN9 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=l19D lab=fb2}
C {devices/lab_pin.sym} 340 780 0 0 {name=l19G lab=mid}
C {devices/lab_pin.sym} 380 810 0 0 {name=l19S lab=vss}
C {devices/lab_pin.sym} 380 780 0 0 {name=l19B lab=vss}
T {low-voltage cascode mirror, 20 to 60 uA} 300 830 0 0 0.2 0.2 {}
