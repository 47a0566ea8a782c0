KARDIX compliance, 80 mV peak at code 32 into 1.2 kohm, worst THD of 10 kHz, 100 kHz and 1 MHz
.param pwr0=1 code=32 rload=1.2k vpk=0.08 fsig=10k
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice

* frequency set per run by the control block through vfreq
vfreq freq 0 dc {fsig}
binp inps 0 v = {vcmv} + {vpk}*cos(2*pi*v(freq)*time)*min(time/1n,1)

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.control
set num_threads=1
save v(load) v(out)

* 10 kHz, 100 kHz and 1 MHz, four periods each, the last one analysed
alter vfreq dc = 10k
tran 500n 400u 0 500n
fourier 10k v(load)
let swing = maximum(v(out)) - minimum(v(out))
let amp_ua = fourier11[1][1]/1.2k*1e6
set amp_10k = "$&amp_ua"
set thd_10k = "$&thd11"
set swing_10k = "$&swing"

alter vfreq dc = 100k
tran 50n 40u 0 50n
fourier 100k v(load)
let amp_ua = fourier21[1][1]/1.2k*1e6
set amp_100k = "$&amp_ua"
set thd_100k = "$&thd21"

alter vfreq dc = 1meg
tran 5n 4u 0 5n
fourier 1meg v(load)
let amp_ua = fourier31[1][1]/1.2k*1e6
set amp_1meg = "$&amp_ua"
set thd_1meg = "$&thd31"

let thd_pct = $thd_10k
if $thd_100k gt thd_pct
  let thd_pct = $thd_100k
end
if $thd_1meg gt thd_pct
  let thd_pct = $thd_1meg
end

* a dead or clipped driver can show a low THD on a tiny fundamental, so that counts as a fail
foreach amp $amp_10k $amp_100k $amp_1meg
  if ($amp lt 300) | ($amp gt 800)
    echo "compliance: fundamental $amp uA is outside 300 to 800 uA"
    let thd_pct = 100
  end
end
echo "amp_10k_ua = $amp_10k"
echo "amp_100k_ua = $amp_100k"
echo "amp_1meg_ua = $amp_1meg"
echo "thd_10k_pct = $thd_10k"
echo "thd_100k_pct = $thd_100k"
echo "thd_1meg_pct = $thd_1meg"
echo "swing_10k_v = $swing_10k"
echo "thd_pct = $&thd_pct"
.endc
.end
