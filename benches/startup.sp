KARDIX start-up from the supply ramp, load returned to vss
.param pwr0=0 code=32 rload=500 tcheck=14m vstep=0.08
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice

* inp ramps with the references, then steps by 80 mV with a 1 ns edge once the settling is read;
* the extra corners of the pwl are breakpoints that keep time points in the windows read below
vinp inps 0 pwl(0 0 10u {vcmv} {tcheck - 10u} {vcmv} {tcheck} {vcmv} {tcheck + 1n} {vcmv + vstep}
+ {tcheck + 1u} {vcmv + vstep} {tcheck + 2u} {vcmv + vstep} {tcheck + 3u} {vcmv + vstep})

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.csparam rload={rload} tcheck={tcheck} tend={tcheck + 4u}

.control
set num_threads=1
save v(out) v(vcm) v(load) v(inp) v(xdut.sense) v(xdut.bottom) i(vrefrx)
tran 1u $&tend 0 20u
let error = abs(v(out) - v(vcm))
wrdata startup_out.dat v(out)
meas tran error_end find error at=$&tcheck
meas tran out_end_v find v(out) at=$&tcheck

* settled once the error last falls through 30 mV before the step and stays inside
meas tran t_last when error=0.03 cross=last to=$&tcheck
let t_settle_ms = t_last*1e3
if error_end gt 0.03
  let t_settle_ms = 1000
end

* x path: the step must put 80 mV across R_tap and copy 80 mV / R_tap into the load
let vtap = v(xdut.sense) - v(xdut.bottom)
let before = tcheck - 10u
let after_from = tcheck + 2u
let after_to = tcheck + 3u
meas tran inp0 avg v(inp) from=$&before to=$&tcheck
meas tran inp1 avg v(inp) from=$&after_from to=$&after_to
meas tran tap0 avg vtap from=$&before to=$&tcheck
meas tran tap1 avg vtap from=$&after_from to=$&after_to
meas tran ix0 avg i(vrefrx) from=$&before to=$&tcheck
meas tran ix1 avg i(vrefrx) from=$&after_from to=$&after_to
meas tran load0 avg v(load) from=$&before to=$&tcheck
meas tran load1 avg v(load) from=$&after_from to=$&after_to
let step_x_ua = abs(ix1 - ix0)*1e6
let step_load_ua = (load1 - load0)/rload*1e6
echo "step_x_ua = $&step_x_ua"
echo "step_load_ua = $&step_load_ua"
if step_x_ua lt 50
  echo "startup: the 80 mV step moves the X current by $&step_x_ua uA, so the x path is dead"
  let t_settle_ms = 1000
else
  let rtap = abs(tap1 - tap0)/abs(ix1 - ix0)
  let expect_ua = (inp1 - inp0)/rtap*1e6
  let xpath_ratio = step_load_ua/expect_ua
  echo "rtap_ohm = $&rtap"
  echo "xpath_ratio = $&xpath_ratio"
  if abs(xpath_ratio - 1) gt 0.1
    echo "startup: the load takes $&step_load_ua uA against 80 mV / R_tap = $&expect_ua uA"
    let t_settle_ms = 1000
  end
end
echo "out_end_v = $&out_end_v"
echo "t_settle_ms = $&t_settle_ms"
.endc
.end
