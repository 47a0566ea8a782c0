KARDIX restart from a low output: out and node a held at 0.1 V, C_block empty, then released
.param pwr0=1 code=32 rload=500 fsig=100k ton=10m vpk=0.08
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice

* inp at vcm, then the sine starts in cosine phase at ton with a 1 ns edge
binp inps 0 v = {vcmv} + {vpk}*cos(2*pi*{fsig}*(time-{ton}))*min(max((time-{ton})/1n,0),1)

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

* the low state: every other node takes the operating point that these three imply, and the
* transient starts from it with all three released
.ic v(out)=0.1 v(xdut.a)=0.1 v(load)=0

* steps of at most 100 ns once the sine runs
vgrid grid 0 pulse(0 1 {ton} 10n 10n 40n 100n)
rgrid grid 0 1k

.csparam ton={ton} fsig={fsig} rload={rload} tstop={ton+6/fsig} tcheck={ton-1u}

.control
set num_threads=1
save v(out) v(load) v(vcm) v(xdut.a)
tran 1u $&tstop 0 20u
meas tran out_start_v find v(out) at=1u
meas tran a_start_v find v(xdut.a) at=1u
let error = abs(v(out) - v(vcm))
meas tran error_end find error at=$&tcheck

* settled once the error last falls through 30 mV before the sine and stays inside
meas tran t_last when error=0.03 cross=last to=$&tcheck
let t_settle_ms = t_last*1e3
if error_end gt 0.03
  let t_settle_ms = 1000
end

* the run must start from the low state, or it shows nothing
if out_start_v gt 0.2
  echo "restart: out starts at $&out_start_v V, not from the low state"
  let t_settle_ms = 1000
end

fourier $&fsig v(load)
let amp_ua = fourier11[1][1]/rload*1e6

* a clipped sine must not pass on its fundamental alone
let harm = fourier11[1][2]^2 + fourier11[1][3]^2 + fourier11[1][4]^2 + fourier11[1][5]^2
let harm = harm + fourier11[1][6]^2 + fourier11[1][7]^2 + fourier11[1][8]^2 + fourier11[1][9]^2
let thd_pct = sqrt(harm)/fourier11[1][1]*100
if thd_pct gt 1
  echo "restart: the sine after the restart has $&thd_pct % THD"
  let amp_ua = 0
end
if error_end gt 0.03
  echo "restart: out is not within 30 mV of vcm when the sine starts"
  let amp_ua = 0
end
echo "out_start_v = $&out_start_v"
echo "a_start_v = $&a_start_v"
echo "t_settle_ms = $&t_settle_ms"
echo "thd_pct = $&thd_pct"
echo "amp_ua = $&amp_ua"
.endc
.end
