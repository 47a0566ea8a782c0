KARDIX PMOS mirror copy error at 650 uA
.param iin = 650u vcmv = 1.6

vsup vdd 0 dc {vdd}

* input booster and output booster as in kardix_core
xmp vdd 0 dp out gp gc bp vrefp ibp_ref ibp_pre kx_mirror_p
xbpi vdd 0 dp vrefp gp ibn_bpi ibp_bpi kx_boost
xbpo vdd 0 dp bp gc ibn_bpo ibp_bpo kx_boost

* bias currents from kx_bias, 10 uA with 10 Mohm beside each
ibni vdd ibn_bpi dc 10u
rbni vdd ibn_bpi 10meg
ibno vdd ibn_bpo dc 10u
rbno vdd ibn_bpo 10meg
ibpi ibp_bpi 0 dc 10u
rbpi ibp_bpi 0 10meg
ibpo ibp_bpo 0 dc 10u
rbpo ibp_bpo 0 10meg
iref ibp_ref 0 dc 10u
rref ibp_ref 0 10meg

* the pre-bias is held off through its bias pin so that out carries the copy alone
rpre vdd ibp_pre 10k

* input: the buffer's supply device as a 650 uA sink with 10 Mohm of output resistance
vin dp dpi dc 0
isink dpi 0 dc {iin}
rsink dpi 0 10meg

* output held near vcm through 50 ohm, as the common-mode loop holds it in the driver
vout out outl dc 0
rout outl vcm 50
vcm vcm 0 dc {vcmv}

.control
set num_threads=1
op
let i_in = i(vin)
let i_out = i(vout)
let copy_err_ua = (i_out - i_in) * 1e6
let loop_err_mv = (v(dp) - v(vrefp)) * 1e3
let in_ua = i_in * 1e6
let out_ua = i_out * 1e6
echo "in_ua = $&in_ua"
echo "out_ua = $&out_ua"
echo "loop_err_mv = $&loop_err_mv"

* a mirror whose input loop does not settle at 650 uA copies nothing useful
if abs(loop_err_mv) gt 20 or abs(in_ua - 650) gt 5
  let copy_err_ua = 1e6
end
echo "copy_err_ua = $&copy_err_ua"
.endc
.end
