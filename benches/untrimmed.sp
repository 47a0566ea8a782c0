KARDIX untrimmed amplitude at code 32, 100 kHz, one mismatch sample
.param pwr0=1 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
vinp inps 0 dc {vcmv} ac 0.08

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.csparam rload={rload}

.control
set num_threads=1
save v(load) v(out) v(vcm)
op
let out_offset_mv = (v(out) - v(vcm))*1e3
echo "out_offset_mv = $&out_offset_mv"
set offset = "$&out_offset_mv"
ac lin 1 100k 100k
let amp = mag(v(load))/rload
let amp_dev_pct = (amp/500u - 1)*100
let out_offset_mv = $offset
let amp_ua = amp*1e6
echo "amp_ua = $&amp_ua"

* an output node that has not reached vcm is a driver that has not started
if abs(out_offset_mv) gt 200
  echo "untrimmed: out sits $&out_offset_mv mV from vcm, so the driver is not working"
  let amp_dev_pct = 100
end
echo "amp_dev_pct = $&amp_dev_pct"
.endc
.end
