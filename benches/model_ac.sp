KARDIX transconductance and output impedance at quiescence, code 32, for the model's fit
.param pwr0=1 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
vinp inps 0 dc {vcmv} ac 1

* the driver's own pin current, with the test source on the load side
xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
vpin out outx dc 0
cblk outx load 100n
rl load test {rload}
vtest test 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(out) i(vpin)

* load current over inp
ac dec 10 100k 200meg
let gm = i(vpin)/v(inp)
wrdata model_gm.txt gm
destroy $curplot

* the driver's own impedance, from the load side
alter vinp acmag = 0
alter vtest acmag = 1
ac dec 10 100k 200meg
let zdrv = -v(out)/i(vpin)
wrdata model_zout.txt zdrv
.endc
.end
