KARDIX transconductance bandwidth, load current over inp, codes 0, 32 and 63
.param pwr0=1 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
vinp inps 0 dc {vcmv} ac 1

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.csparam rload={rload}

.control
set num_threads=1
save v(load) v(inp) v(xdut.sense) v(xdut.bottom) i(vrefrx)
set worst_mhz = 1e9
set broken = 0
foreach code 0 32 63
  alterparam code = {$code}
  reset

  * R_tap of this code at this corner, from the tap voltage and the X current returned through vrx
  ac lin 1 100k 100k
  let rtap = mag((v(xdut.sense) - v(xdut.bottom))/i(vrefrx))
  let gm_tap_ms = 1e3/rtap
  let gm_ref_ms = mag(v(load)/v(inp))/rload*1e3
  echo "gmbw_c{$code}_rtap_ohm = $&rtap"
  echo "gmbw_c{$code}_gm_ms = $&gm_ref_ms"
  set gm_ref = "$&gm_ref_ms"

  * a working driver gives 1/R_tap at 100 kHz
  if abs(gm_ref_ms/gm_tap_ms - 1) gt 0.1
    echo "gmbw: code {$code} gives $&gm_ref_ms mS against 1/R_tap = $&gm_tap_ms mS, so the driver is not working"
    set broken = 1
  else
    ac dec 40 10k 500meg
    let gm_rel = mag(v(load)/v(inp))/rload*1e3/$gm_ref
    let gm_curve_ms = mag(v(load)/v(inp))/rload*1e3
    wrdata gmbw_c{$code}.dat gm_curve_ms
    meas ac f3db when gm_rel=0.70710678 fall=1
    let f_mhz = f3db/1meg
    echo "gmbw_c{$code}_f3db_mhz = $&f_mhz"
    if f_mhz lt $worst_mhz
      set worst_mhz = "$&f_mhz"
    end
  end
end

let f3db_mhz = $worst_mhz
if $broken
  let f3db_mhz = 0
end
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
