KARDIX sine from power-up, 100 kHz, code 32, 500 ohm behind 100 nF
.param pwr0=0 code=32 rload=500 fsig=100k ton=10m vpk=0.08
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice

* inp follows vcm up, then the sine starts in cosine phase at ton with a 1 ns edge
binp inps 0 v = {vcmv}*min(time/10u,1) + {vpk}*cos(2*pi*{fsig}*(time-{ton}))*min(max((time-{ton})/1n,0),1)

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

* steps of at most 100 ns once the sine runs
vgrid grid 0 pulse(0 1 {ton} 10n 10n 40n 100n)
rgrid grid 0 1k

.csparam ton={ton} fsig={fsig} rload={rload} tstop={ton+6/fsig} tcheck={ton-1u}

.control
set num_threads=1
save v(out) v(load) v(vcm)
tran 1u $&tstop 0 20u
meas tran out_before_v find v(out) at=$&tcheck
meas tran vcm_before_v find v(vcm) at=$&tcheck
fourier $&fsig v(load)
let amp_ua = fourier11[1][1]/rload*1e6

* the sine must start on a driver that has settled from power-up
if abs(out_before_v - vcm_before_v) gt 0.03
  echo "sine: out is $&out_before_v V before the sine starts, not within 30 mV of vcm"
  let amp_ua = 0
end
echo "amp_ua = $&amp_ua"
echo "out_before_v = $&out_before_v"
wrdata sine_load.txt v(load)
.endc
.end
