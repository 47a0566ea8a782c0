KARDIX bias: mirror reference currents into their own reference resistors

vsup vdd 0 dc {vdd}

* reference current as every bench gives it
ibias vdd ibias dc 10u
ribias vdd ibias 10meg

xb vdd 0 ibias ibn_op ibn_buf ibn_bpi ibn_bpo ibn_bni ibn_bno ibn_mnr ibn_cm
+ ibp_buf ibp_bpi ibp_bpo ibp_bni ibp_bno ibp_mpr ibp_mpb ibp_cm kx_bias

* mirror references, each through a 0 V source into the R1 of its mirror
vmnr ibn_mnr rn 0
xrn rn 0 0 sky130_fd_pr__res_high_po W=1.41 L=129 mult=1
vmpr rp ibp_mpr 0
xrp vdd rp 0 sky130_fd_pr__res_high_po W=1.41 L=129 mult=1

* every other output into the bias diode of its user
.subckt ndiode d w=1 l=1 nf=1
xm d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={l} W={w} nf={nf}
+ ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29'
+ pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)'
+ nrd='0.29 / w' nrs='0.29 / w' sa=0 sb=0 sd=0
.ends
.subckt pdiode d s w=1 l=1 nf=1
xm d d s s sky130_fd_pr__pfet_g5v0d10v5 L={l} W={w} nf={nf}
+ ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29'
+ pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)'
+ nrd='0.29 / w' nrs='0.29 / w' sa=0 sb=0 sd=0
.ends

xop ibn_op ndiode w=5 l=1
xbuf ibn_buf ndiode w=10 l=1 nf=2
xbpi ibn_bpi ndiode w=4 l=1
xbpo ibn_bpo ndiode w=4 l=1
xbni ibn_bni ndiode w=4 l=1
xbno ibn_bno ndiode w=4 l=1

* kx_cmota stacks its 20/1 diode on the 10/2 tail diode
xcm1 ibn_cm ibn_cm nbs 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xcm2 nbs ndiode w=10 l=2 nf=5

xpbuf ibp_buf vdd pdiode w=20 l=1 nf=2
xpbpi ibp_bpi vdd pdiode w=8 l=1
xpbpo ibp_bpo vdd pdiode w=8 l=1
xpbni ibp_bni vdd pdiode w=8 l=1
xpbno ibp_bno vdd pdiode w=8 l=1
xpmpb ibp_mpb vdd pdiode w=8 l=1
xpcm ibp_cm vdd pdiode w=10 l=2

.control
set num_threads=1
save i(vmnr) i(vmpr) v(ibn_mnr) v(ibp_mpr) v(vdd)
op
let mnr_ua = i(vmnr) * 1e6
let mpr_ua = i(vmpr) * 1e6
let mnr_err = (mnr_ua / 10 - 1) * 100
let mpr_err = (mpr_ua / 10 - 1) * 100
let ref_err_pct = mnr_err
if abs(mpr_err) gt abs(mnr_err)
  let ref_err_pct = mpr_err
end
let level_n_mv = v(ibn_mnr) * 1000
let level_p_mv = (v(vdd) - v(ibp_mpr)) * 1000

* a dead bias gives no reference current to compare
if (mnr_ua lt 1) | (mpr_ua lt 1)
  echo "bias_ref: the references carry $&mnr_ua and $&mpr_ua uA"
  let ref_err_pct = -100
end
echo "mnr_ua = $&mnr_ua"
echo "mpr_ua = $&mpr_ua"
echo "level_n_mv = $&level_n_mv"
echo "level_p_mv = $&level_p_mv"
echo "ref_err_pct = $&ref_err_pct"
.endc
.end
