KARDIX output impedance at 1 MHz and 10 MHz, at quiescence and at both peaks of full drive
.param pwr0=1 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
vinp inps 0 dc {vcmv} ac 0

* the driver's own pin current, with the test source on the load side
xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
vpin out outx dc 0
cblk outx load 100n
rl load test {rload}
vtest test 0 dc 0 ac 1
.include benches/servo.inc

.control
set num_threads=1
save v(outx) i(vpin) v(out) v(vcm) i(vrefrx) v(inp)
set worst_1m = 1e9
set worst_10m = 1e9
set broken = 0

* quiescence, then inp at vcm + 80 mV and vcm - 80 mV with the servo holding out at vcm
foreach state quiet pos neg
  alter vinp dc = 1.6
  set expect_ua = 0
  strcmp positive $state pos
  if $positive = 0
    alter vinp dc = 1.68
    set expect_ua = 500
  end
  strcmp negative $state neg
  if $negative = 0
    alter vinp dc = 1.52
    set expect_ua = 500
  end
  op
  let out_error_mv = abs(v(out) - v(vcm))*1e3
  let ix_ua = abs(i(vrefrx))*1e6
  echo "zout_{$state}_out_error_mv = $&out_error_mv"
  echo "zout_{$state}_ix_ua = $&ix_ua"

  * a working driver holds out at vcm and carries the expected X current (80 mV over 160 ohm)
  let ix_wrong = abs(ix_ua - $expect_ua) gt 100
  if (out_error_mv gt 50) | (ix_wrong eq 1)
    echo "zout: state $state has out $&out_error_mv mV from vcm and an X current of $&ix_ua uA, so the driver is not working"
    set broken = 1
  else
    * the driver's transconductance at 100 kHz, from inp to the pin, must be near 1/160 ohm
    alter vtest acmag = 0
    alter vinp acmag = 1
    ac lin 1 100k 100k
    let gm_ms = mag(i(vpin)/v(inp))*1e3
    echo "zout_{$state}_gm_ms = $&gm_ms"
    if abs(gm_ms/6.25 - 1) gt 0.2
      echo "zout: state $state has a transconductance of $&gm_ms mS, so the driver is not working"
      set broken = 1
    end
    alter vinp acmag = 0
    alter vtest acmag = 1
    ac dec 20 100k 20meg
    let zmag = mag(v(outx)/i(vpin))
    wrdata zout_{$state}.dat zmag
    meas ac z1 find zmag at=1meg
    meas ac z10 find zmag at=10meg
    let z1_kohm = z1/1k
    let z10_kohm = z10/1k
    echo "zout_{$state}_1mhz_kohm = $&z1_kohm"
    echo "zout_{$state}_10mhz_kohm = $&z10_kohm"
    if z1_kohm lt $worst_1m
      set worst_1m = "$&z1_kohm"
    end
    if z10_kohm lt $worst_10m
      set worst_10m = "$&z10_kohm"
    end
  end
end

let zout_1mhz_kohm = $worst_1m
let zout_10mhz_kohm = $worst_10m
if $broken
  let zout_1mhz_kohm = 0
  let zout_10mhz_kohm = 0
end
echo "zout_1mhz_kohm = $&zout_1mhz_kohm"
echo "zout_10mhz_kohm = $&zout_10mhz_kohm"
.endc
.end
