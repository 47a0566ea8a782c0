KARDIX op-amp input offset and DDA gain error in the driver's X loop
.param vcmv = 1.6 vin = 0

vsup vdd 0 dc {vdd}

* references as in the driver benches
vinp inps 0 dc {vcmv + vin}
rinp inps inp 50
vrefcm vcms 0 dc {vcmv}
rvcm vcms vcm 1k
vrefrx vrxs 0 dc {vcmv}
rvrx vrxs vrx 10

* bias currents from kx_bias, 10 uA with 10 Mohm beside each
iop vdd ibn_op dc 10u
rop vdd ibn_op 10meg
ibn vdd ibn_buf dc 10u
rbn vdd ibn_buf 10meg
ibp ibp_buf 0 dc 10u
rbp ibp_buf 0 10meg

xop vdd 0 inp vcm sense_in bottom_in v2 ibn_op kx_opamp
xbuf vdd 0 v2 x dp dn ibn_buf ibp_buf kx_abbuf

* mirror inputs held 0.3 V from their rails, as the input boosters hold them
vdp vdd dpr dc 0.3
rdp dpr dp 10
vdn dnr 0 dc 0.3
rdn dnr dn 10

* string at code 32: 40 ohm above the sense tap, 160 ohm to the bottom tap, and two
* sense switches of 750 ohm in series to each op-amp input
rup x sense 40
rtap sense bottom 160
rsense sense sense_in 1.5k
rbottom bottom bottom_in 1.5k
rret bottom vrx 0.1

.control
set num_threads=1
save v(inp) v(vcm) v(sense) v(bottom) v(x) v(v2)

op
let offset_mv = 1000 * ((v(sense) - v(bottom)) - (v(inp) - v(vcm)))
let x_idle = v(x)

alterparam vin = 0.08
reset
op
let up = (v(sense) - v(bottom))
let in_up = (v(inp) - v(vcm))

alterparam vin = -0.08
reset
op
let down = (v(sense) - v(bottom))
let in_down = (v(inp) - v(vcm))

let gain = (op2.up - op3.down) / (op2.in_up - op3.in_down)
let gain_err_pct = 100 * (gain - 1)
let offset_mv = op1.offset_mv
let x_v = op1.x_idle
echo "x_v = $&x_v"

* a dead loop leaves sense - bottom far from the input; the figures then fail
if abs(gain - 1) gt 0.1 or abs(offset_mv) gt 20 or x_v lt 1.3 or x_v gt 1.9
  let gain_err_pct = 1e3
  let offset_mv = 1e3
end
echo "offset_mv = $&offset_mv"
echo "gain_err_pct = $&gain_err_pct"
.endc
.end
