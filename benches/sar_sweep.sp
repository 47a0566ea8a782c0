KARDIX amplitude of every trim code at 100 kHz, the reference for the SAR controller
.param pwr0=1 code=32 rload=500 vpk=0.08
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
vinp inps 0 dc {vcmv} ac {vpk}

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.csparam rload={rload} vpk={vpk} vddd={vddd}

.control
set num_threads=1
save v(load) v(out) v(vcm) v(xdut.sense) v(xdut.bottom) i(vrefrx)

* a working driver holds out at vcm and gives 80 mV / R_tap at every code
op
let offset_mv = (v(out) - v(vcm))*1e3
echo "codes_out_offset_mv = $&offset_mv"
destroy $curplot
set worst = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  * the trim drivers are altered in place, since a reset would rebuild the whole circuit
  let code_now = $k
  foreach bit 0 1 2 3 4 5
    let level = vddd*(floor(code_now/2^$bit) - 2*floor(code_now/2^($bit + 1)))
    alter vtr{$bit} dc = $&level
  end
  ac lin 1 100k 100k
  let amp_ua = mag(v(load))/rload*1e6
  echo "sweep_amp_ua $k $&amp_ua"
  let rtap = mag((v(xdut.sense) - v(xdut.bottom))/i(vrefrx))
  let error_pct = abs(amp_ua*1e-6*rtap/vpk - 1)*100
  if error_pct gt $worst
    set worst = "$&error_pct"
  end
  destroy $curplot
end
echo "codes_gm_error_pct = $worst"
.endc
.end
