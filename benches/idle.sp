KARDIX supply current at idle, inp at vcm, code 32, 500 ohm
.param pwr0=1 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
vinp inps 0 dc {vcmv}

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.control
set num_threads=1
save i(vsup) i(vsupd) v(out) v(vcm)

* from a transient, since a failed operating point would pass silently into it
tran 5n 10u 0 5n
meas tran ivdd avg i(vsup) from=4u to=10u
meas tran ivddd avg i(vsupd) from=4u to=10u
meas tran out_v avg v(out) from=4u to=10u
let idle_ma = -(ivdd + ivddd)*1e3
let idle_vddd_ua = -ivddd*1e6
let out_error_mv = abs(out_v - 1.6)*1e3

* a driver whose out has left vcm is not idle
if out_error_mv gt 50
  echo "idle: out is $&out_error_mv mV from vcm"
  let idle_ma = 100
end
echo "out_error_mv = $&out_error_mv"
echo "idle_ma = $&idle_ma"
echo "idle_vddd_ua = $&idle_vddd_ua"
.endc
.end
