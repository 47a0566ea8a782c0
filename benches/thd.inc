* full-drive sine from the operating point, code 32, 500 ohm behind 100 nF
* the deck sets fsig and periods

.param pwr0=1 code=32 rload=500 vpk=0.08
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice

* cosine phase of the load current, 1 ns edge, so the blocking capacitor takes no step
binp inps 0 v = {vcmv} + {vpk}*cos(2*pi*{fsig}*time)*min(time/1n,1)

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.csparam fsig={fsig} rload={rload} tstop={periods/fsig} tstep={1/(200*fsig)}

.control
set num_threads=1
save v(load) v(out)
tran $&tstep $&tstop 0 $&tstep
fourier $&fsig v(load)
let thd_pct = thd11
let amp_ua = fourier11[1][1]/rload*1e6

* a dead or clipped driver can show a low THD on a tiny fundamental, so that counts as a fail
if (amp_ua lt 300) | (amp_ua gt 800)
  echo "thd: fundamental $&amp_ua uA is outside 300 to 800 uA"
  let thd_pct = 100
end
echo "thd_pct = $&thd_pct"
echo "amp_ua = $&amp_ua"
.endc
