KARDIX class-AB buffer quiescent current in the X loop
.param vcmv = 1.6

vsup vdd 0 dc {vdd}

* references as in the driver benches, inp at vcm so the string carries no current
vinp inps 0 dc {vcmv}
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

* string at code 32 and the two sense switches to each op-amp input
rup x sense 40
rtap sense bottom 160
rsense sense sense_in 1.5k
rbottom bottom bottom_in 1.5k
rret bottom vrx 0.1

.control
set num_threads=1
save v(x) v(v2) i(vdp) i(vdn)
op
let iq_p_ua = 1e6 * i(vdp)
let iq_n_ua = 1e6 * i(vdn)
let x_v = v(x)
let iq_ua = iq_p_ua
if iq_n_ua lt iq_p_ua
  let iq_ua = iq_n_ua
end
echo "iq_p_ua = $&iq_p_ua"
echo "iq_n_ua = $&iq_n_ua"
echo "x_v = $&x_v"

* the two sides must carry one current when the loop holds x; otherwise the figure fails
if abs(x_v - 1.6) gt 0.05 or abs(iq_p_ua - iq_n_ua) gt 5
  let iq_ua = 0
end
echo "iq_ua = $&iq_ua"
.endc
.end
