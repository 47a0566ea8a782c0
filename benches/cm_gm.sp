KARDIX common-mode OTA proportional transconductance from out to node a
* out and vcm sit at the common-mode level through real source resistances, and node a is
* held at its driver level of 0.3 V through 100 ohm, well above the few ohms that the
* output booster leaves at a, by the source whose current is read. fbg drives a copy of
* M_FB with its degeneration, at the level of node a under a cascode that returns its
* current to out as the NMOS mirror's cascode does. That closes the integrator's DC loop,
* so out settles at vcm and fbg at the level M_FB needs for 100 uA.
.param vcmv = 1.6 ifb = 100u rsrc = 1k

vsup vdd 0 dc {vdd}

xdut vdd 0 out vcm fbg a ibn ibp kx_cmota

* references
vout outs 0 dc {vcmv + ifb * rsrc} ac 1
rout outs out {rsrc}
vvcm vcms 0 dc {vcmv}
rvcm vcms vcm 1k

* node a
va as 0 dc 0.3
ra a as 100

* M_FB, its degeneration and the cascode above it
xfb afb fbg fbs 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrfb fbs 0 0 sky130_fd_pr__res_high_po W=2.85 L=2.85
xcas out gcas afb 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* cascode gate from a twin at 100 uA whose source sits at 0.3 V
icas vdd gcas dc {ifb}
xcasr gcas gcas acas 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vacas acas 0 dc 0.3

* bias currents from kx_bias, 10 uA with 10 Mohm beside each, read at the pins
ibn vdd ibns dc 10u
rbn vdd ibns 10meg
vibn ibns ibn dc 0
ibp ibps 0 dc 10u
rbp ibps 0 10meg
vibp ibp ibps dc 0

.control
set num_threads=1
save v(out) v(vcm) v(fbg) v(a) v(afb) v(vdd) v(ibn) v(ibp) i(va) i(vibn) i(vibp)
op
let supply = v(vdd)
let ibn_ua = i(vibn) * 1e6
let ibp_ua = i(vibp) * 1e6
let ibn_v = v(ibn)
let ibp_drop_v = v(vdd) - v(ibp)
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "ibn_v = $&ibn_v"
echo "ibp_drop_v = $&ibp_drop_v"
let fbg_v = v(fbg)
let out_err_mv = (v(out) - v(vcm)) * 1e3
let a_ua = i(va) * 1e6
echo "fbg_v = $&fbg_v"
echo "out_err_mv = $&out_err_mv"
echo "a_ua = $&a_ua"

* an integrator that has not settled out at vcm, or an fbg near a rail, means a dead OTA
let works = (fbg_v gt 0.2) & (fbg_v lt supply - 0.2) & (abs(out_err_mv) lt 50)

* each bias pin must take its 10 uA at a diode's level, or part of the OTA runs unbiased
let biased = (ibn_ua gt 9.5) & (ibn_ua lt 10.5) & (ibp_ua gt 9.5) & (ibp_ua lt 10.5)
let levels = (ibn_v gt 0.5) & (ibn_v lt supply - 0.3) & (ibp_drop_v gt 0.5) & (ibp_drop_v lt supply - 0.3)
let works = works & biased & levels

ac dec 10 10 1k
let gm = mag(i(va)) / mag(v(out))
meas ac gm_raw find gm at=100
let gm_p_us = gm_raw * 1e6 * op1.works
echo "gm_p_us = $&gm_p_us"
.endc
.end
