KARDIX NMOS mirror copy error at 650 uA
.param iin = 650u vcmv = 1.6

vsup vdd 0 dc {vdd}

* input booster and output booster as in kardix_core
xmn 0 dn out gn gcn a vrefn fbg ibn_ref kx_mirror_n
xbni vdd 0 dn vrefn gn ibn_bni ibp_bni kx_boost
xbno vdd 0 dn a gcn ibn_bno ibp_bno kx_boost

* bias currents from kx_bias, 10 uA with 10 Mohm beside each
ibni vdd ibn_bni dc 10u
rbni vdd ibn_bni 10meg
ibno vdd ibn_bno dc 10u
rbno vdd ibn_bno 10meg
ibpi ibp_bni 0 dc 10u
rbpi ibp_bni 0 10meg
ibpo ibp_bno 0 dc 10u
rbpo ibp_bno 0 10meg
iref vdd ibn_ref dc 10u
rref vdd ibn_ref 10meg

* M_FB is held off, its gate pulled to vss through 10 kohm, so that out carries the copy alone
rfbg fbg 0 10k

* input: the buffer's supply device as a 650 uA source with 10 Mohm of output resistance
isrc vdd dni dc {iin}
rsrc vdd dni 10meg
vin dni dn dc 0

* output held near vcm through 50 ohm, as the common-mode loop holds it in the driver
vout outl out dc 0
rout vcm outl 50
vcm vcm 0 dc {vcmv}

.control
set num_threads=1
op
let i_in = i(vin)
let i_out = i(vout)
let copy_err_ua = (i_out - i_in) * 1e6
let loop_err_mv = (v(dn) - v(vrefn)) * 1e3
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
