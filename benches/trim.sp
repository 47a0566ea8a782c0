KARDIX trimmed amplitude: trim at 27 C and 3.3 V by the controller's search in AC, then measure
.param pwr0=1 code=32 rload=500 vpk=0.08 fsig=100k
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice

* ac stimulus for the sweep, cosine-phase sine for the measurement
vinp inpa 0 dc {vcmv} ac {vpk}
binp inps inpa v = {vpk}*cos(2*pi*{fsig}*time)*min(time/1n,1)

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

* reads back the temperature of the run
btemp tempnode 0 v=temper
rtemp tempnode 0 1meg

.csparam rload={rload} fsig={fsig} tstop={5/fsig} tstep={1/(200*fsig)}

.control
set num_threads=1
save v(load) v(tempnode)

* the row's own supply and temperature
op
let row_vdd = @vsup[dc]
let row_temp = v(tempnode)
set row_vdd = "$&row_vdd"
set row_temp = "$&row_temp"

* trim point: 27 C, 3.3 V, six steps MSB first as the controller makes them: a bit is kept
* while the load amplitude stays above 500 uA, since a higher code is more resistance
alterparam vdd = 3.3
reset
option temp = 27
op
let search_temp = v(tempnode)
let search_vdd = @vsup[dc]
echo "trim_search_temp_c = $&search_temp"
echo "trim_search_vdd = $&search_vdd"
echo "row_temp_c = $row_temp"
echo "row_vdd = $row_vdd"
destroy $curplot
set trim = 0
foreach bit 32 16 8 4 2 1
  let trial = $trim + $bit
  set trial = "$&trial"
  alterparam code = $trial
  alterparam vdd = 3.3
  reset
  option temp = 27
  ac lin 1 100k 100k
  let amp_ua = mag(v(load))/rload*1e6
  echo "trim_step_{$bit}_amp_ua = $&amp_ua"
  if amp_ua gt 500
    set trim = $trial
  end
  destroy $curplot
end
echo "trim_code = $trim"


* the trimmed part at the row's supply and temperature
alterparam code = $trim
alterparam vdd = $row_vdd
reset
option temp = $row_temp
tran $&tstep $&tstop 0 $&tstep
fourier $&fsig v(load)
let amp_ua = fourier11[1][1]/rload*1e6
let amp_err_pct = (amp_ua/500 - 1)*100

* a dead or clipped driver must not pass on a lucky code
if (amp_ua lt 300) | (amp_ua gt 800)
  echo "trim: amplitude $&amp_ua uA is outside 300 to 800 uA, so the driver is not working"
  let amp_err_pct = 100
end
echo "amp_ua = $&amp_ua"
echo "amp_err_pct = $&amp_err_pct"
.endc
.end
