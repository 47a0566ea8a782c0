KARDIX rejection of vdd ripple in the load current, code 32, from the operating point
.param pwr0=1 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
vinp inps 0 dc {vcmv} ac 0

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.csparam rload={rload}

.control
set num_threads=1
save v(load) v(inp) v(vdd) v(out) v(vcm) v(xdut.sense) v(xdut.bottom) i(vrefrx)

* a working driver holds out at vcm
op
let offset_mv = (v(out) - v(vcm))*1e3
set offset = "$&offset_mv"

* signal path, load current over inp
alter vinp acmag = 1
ac dec 20 10k 1meg
let gm_signal = mag(v(load)/v(inp))/rload
let rtap = mag((v(xdut.sense) - v(xdut.bottom))/i(vrefrx))
let gm_ratio = gm_signal[20]*rtap[20]
set gm_ratio = "$&gm_ratio"
set signal_plot = $curplot

* supply path, load current over vdd
alter vinp acmag = 0
alter vsup acmag = 1
ac dec 20 10k 1meg
let g_supply = mag(v(load)/v(vdd))/rload
let psrr_db = 20*log10({$signal_plot}.gm_signal/g_supply)
wrdata psrr.dat psrr_db g_supply

* 10 kHz, 100 kHz and 1 MHz are points 0, 20 and 40 of the sweep
let psrr_10k_db = psrr_db[0]
let psrr_100k_db = psrr_db[20]
let psrr_1m_db = psrr_db[40]
let supply_1m_ua_per_v = g_supply[40]*1e6
let supply_10k_ua_per_v = g_supply[0]*1e6
let psrr_min_db = vecmin(psrr_db)

* and gives 1/R_tap at 100 kHz; a dead driver rejects nothing to speak of
echo "psrr_out_offset_mv = $offset"
echo "psrr_gm_ratio = $gm_ratio"
if (abs($offset) gt 50) | (abs($gm_ratio - 1) gt 0.1)
  echo "psrr: the driver is not working, so its rejection is not read"
  let psrr_10k_db = -100
  let psrr_100k_db = -100
  let psrr_1m_db = -100
  let psrr_min_db = -100
end
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1m_db = $&psrr_1m_db"
echo "psrr_min_db = $&psrr_min_db"
echo "supply_10k_ua_per_v = $&supply_10k_ua_per_v"
echo "supply_1m_ua_per_v = $&supply_1m_ua_per_v"
.endc
.end
