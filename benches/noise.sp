KARDIX output current noise density into 500 ohm, code 32, from the operating point
.param pwr0=1 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
vinp inps 0 dc {vcmv} ac 1

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

* a lone high-poly unit fed by an ac current, to show that the poly resistors make noise
xrcheck rnode 0 0 sky130_fd_pr__res_high_po w=5.73 l=15.665
icheck 0 rnode dc 0 ac 1

.csparam rload={rload}

.control
set num_threads=1

* a working driver holds out at vcm and gives 1/R_tap at 100 kHz
op
let offset_mv = (v(out) - v(vcm))*1e3
set offset = "$&offset_mv"
ac lin 1 100k 100k
let rtap = mag((v(xdut.sense) - v(xdut.bottom))/i(vrefrx))
let gm_ratio = mag(v(load)/v(inp))/rload*rtap
set works = 0
if (abs($offset) lt 50) & (abs(gm_ratio - 1) lt 0.1)
  set works = 1
end
echo "noise_out_offset_mv = $offset"
echo "noise_gm_ratio = $&gm_ratio"

* load current noise, the 50 ohm source of inp included; the spectrum lands in plot noise1
noise v(load) vinp dec 20 1k 10meg
let in_spectrum = noise1.onoise_spectrum/rload
let freq = noise1.frequency
wrdata noise_load.dat in_spectrum

* 10 kHz, 100 kHz and 1 MHz are points 20, 40 and 60 of the sweep
foreach point 20 40 60
  let f_point = freq[$point]
  let in_pa = in_spectrum[$point]*1e12
  let f_khz = f_point/1k
  echo "noise_at_{$point}_khz = $&f_khz"
  echo "noise_at_{$point}_pa = $&in_pa"
end
let noise_10k_pa = in_spectrum[20]*1e12
let noise_100k_pa = in_spectrum[40]*1e12
let noise_1m_pa = in_spectrum[60]*1e12
if (abs(freq[20]/10k - 1) gt 1e-3) | (abs(freq[60]/1meg - 1) gt 1e-3)
  echo "noise: the sweep points are not at 10 kHz, 100 kHz and 1 MHz"
  let noise_1m_pa = 1e6
end
if $works eq 0
  echo "noise: the driver is not working, so its noise is not read"
  let noise_10k_pa = 1e6
  let noise_100k_pa = 1e6
  let noise_1m_pa = 1e6
end
echo "noise_10k_pa = $&noise_10k_pa"
echo "noise_100k_pa = $&noise_100k_pa"
echo "noise_1m_pa = $&noise_1m_pa"

* the lone unit against 4kTR, with R read from its own ac impedance; its spectrum is plot noise3
ac lin 1 1k 1k
let rcheck = mag(v(rnode))
set rcheck_ohm = "$&rcheck"
noise v(rnode) icheck dec 10 1k 10k
let thermal = sqrt(4*1.380649e-23*($temp + 273.15)*$rcheck_ohm)
let rnoise_ratio = noise3.onoise_spectrum[0]/thermal
echo "rcheck_ohm = $rcheck_ohm"
echo "rnoise_ratio = $&rnoise_ratio"
.endc
.end
