KARDIX bias currents at the levels the mirrors hold their reference pins

* supply and reference current as the driver benches give them; the shared fixture is left out
* because its unconnected input resistor lets the operating point settle on a false solution
vsup vdd 0 dc {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 10meg

* the reference current as every bench gives it, outputs held by sources that read their current
xb vdd 0 ibias no1 no2 no3 no4 no5 no6 nmnr no8 po2 po3 po4 po5 po6 pmpr po8 po9 kx_bias
vn_op no1 0 dc 1.5
vn_buf no2 0 dc 1.5
vn_bpi no3 0 dc 1.5
vn_bpo no4 0 dc 1.5
vn_bni no5 0 dc 1.5
vn_bno no6 0 dc 1.5
vn_mnr nmnr 0 dc 0.3
vn_cm no8 0 dc 1.5
vp_buf po2 0 dc 1.5
vp_bpi po3 0 dc 1.5
vp_bpo po4 0 dc 1.5
vp_bni po5 0 dc 1.5
vp_bno po6 0 dc 1.5
vp_mpr pmpr 0 dc {vdd-0.34}
vp_mpb po8 0 dc 1.5
vp_cm po9 0 dc 1.5

.control
set num_threads=1

* kx_mirror_n holds ibn_mnr at 0.3 V and kx_mirror_p holds ibp_mpr at vdd - 0.34 V, against
* 1.5 V on the twin outputs ibn_bpi and ibp_bpi
op
let ibn_ua = abs(i(vn_mnr))*1e6
let ibn_twin_ua = abs(i(vn_bpi))*1e6
let ibp_ua = abs(i(vp_mpr))*1e6
let ibp_twin_ua = abs(i(vp_bpi))*1e6
let ibn_error = abs(ibn_ua/ibn_twin_ua - 1)*100
let ibp_error = abs(ibp_ua/ibp_twin_ua - 1)*100
let pin_error_pct = max(ibn_error, ibp_error)

* a dead bias gives no current to compare
if (ibn_twin_ua lt 8) | (ibp_twin_ua lt 8) | (ibn_twin_ua gt 12) | (ibp_twin_ua gt 12)
  echo "bias_pins: the outputs carry $&ibn_twin_ua and $&ibp_twin_ua uA, not 10 uA"
  let pin_error_pct = 100
end
echo "ibn_mnr_ua = $&ibn_ua"
echo "ibp_mpr_ua = $&ibp_ua"
echo "pin_error_pct = $&pin_error_pct"
.endc
.end
