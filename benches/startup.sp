KARDIX start-up from the supply ramp, load returned to vss
.param pwr0=0 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
binp inps 0 v = {vcmv}*min(time/10u,1)

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.control
set num_threads=1
save v(out) v(vcm)
tran 1u 14m 0 20u
let error = abs(v(out) - v(vcm))
wrdata startup_out.dat v(out)
meas tran error_end find error at=14m
meas tran out_end_v find v(out) at=14m

* settled once the error last falls through 30 mV and stays inside to the end
meas tran t_last when error=0.03 cross=last
let t_settle_ms = t_last*1e3
if error_end gt 0.03
  let t_settle_ms = 1000
end
echo "out_end_v = $&out_end_v"
echo "t_settle_ms = $&t_settle_ms"
.endc
.end
