KARDIX output impedance at 1 MHz and 10 MHz
.param pwr0=1 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
vinp inps 0 dc {vcmv}

* the driver's own pin current, with the test source on the load side
xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
vpin out outx dc 0
cblk outx load 100n
rl load test {rload}
vtest test 0 dc 0 ac 1

.control
set num_threads=1
save v(outx) i(vpin)
ac dec 20 100k 20meg
let zdrv = -v(outx)/i(vpin)
let zmag = mag(zdrv)
meas ac zout_1mhz find zmag at=1meg
meas ac zout_10mhz find zmag at=10meg
let zout_1mhz_kohm = zout_1mhz/1k
let zout_10mhz_kohm = zout_10mhz/1k
echo "zout_1mhz_kohm = $&zout_1mhz_kohm"
echo "zout_10mhz_kohm = $&zout_10mhz_kohm"
.endc
.end
