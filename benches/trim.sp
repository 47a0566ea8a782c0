KARDIX trimmed amplitude: trim at 27 C and 3.3 V by an AC sweep of 64 codes, then measure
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

* trim point: 27 C, 3.3 V, best of all 64 codes at 100 kHz
* production trims with the SAR controller, which can land one code away; the datasheet's worst
* case adds that code (sar_trim measures it)
set best_code = 0
set best_err = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $k
  alterparam vdd = 3.3
  reset
  option temp = 27
  ac lin 1 100k 100k
  let amp = mag(v(load))/rload
  let err = abs(amp/500u - 1)
  if err lt $best_err
    set best_err = "$&err"
    set best_code = $k
  end
  destroy $curplot
end
echo "trim_code = $best_code"

* the trimmed part at the row's supply and temperature
alterparam code = $best_code
alterparam vdd = $row_vdd
reset
option temp = $row_temp
tran $&tstep $&tstop 0 $&tstep
fourier $&fsig v(load)
let amp_ua = fourier11[1][1]/rload*1e6
let amp_err_pct = (amp_ua/500 - 1)*100
echo "amp_ua = $&amp_ua"
echo "amp_err_pct = $&amp_err_pct"
.endc
.end
