v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 0 -80 0 {}
L 7 80 -60 100 -60 {}
L 7 80 60 100 60 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=ibn_op,ibn_buf,ibn_bpi,ibn_bpo,ibn_bni,ibn_bno,ibn_mnr,ibn_cm dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ibp_buf,ibp_bpi,ibp_bpo,ibp_bni,ibp_bno,ibp_mpr,ibp_mpb,ibp_cm dir=out}
T {@name} -75 -140 0 0 0.2 0.2 {}
T {@symname} -70 -10 0 0 0.15 0.15 {}
T {vdd} -8 -115 0 0 0.12 0.12 {}
T {vss} -8 105 0 0 0.12 0.12 {}
T {ibias} -75 -6 0 0 0.12 0.12 {}
T {ibn_op buf bpi bpo
bni bno mnr cm} 5 -80 0 0 0.12 0.12 {}
T {ibp_buf bpi bpo bni
bno mpr mpb cm} 5 40 0 0 0.12 0.12 {}
