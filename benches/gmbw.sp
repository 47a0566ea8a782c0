KARDIX transconductance bandwidth, load current over inp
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
save v(load) v(inp)
ac dec 40 10k 500meg
let gm = mag(v(load)/v(inp))/rload
meas ac gm_ref find gm at=100k
let gm_rel = gm/gm_ref
meas ac f3db when gm_rel=0.70710678 fall=1
let gm_ref_ms = gm_ref*1e3
let f3db_mhz = f3db/1meg
echo "gm_ref_ms = $&gm_ref_ms"
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
