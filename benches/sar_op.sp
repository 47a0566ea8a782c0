KARDIX operating point at code 32, the starting guess of the code sweep
.param pwr0=1 code=32 rload=500 vpk=0.08
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
vinp inps 0 dc {vcmv} ac {vpk}

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.control
set num_threads=1
op
print all
.endc
.end
