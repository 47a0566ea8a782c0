KARDIX supply current at full drive, 1 MHz, 500 ohm
.param pwr0=1 code=32 rload=500 vpk=0.08 fsig=1meg
.include benches/fixture.inc
.include benches/trim_pins.inc
.include spice/kardix_core.spice
binp inps 0 v = {vcmv} + {vpk}*cos(2*pi*{fsig}*time)*min(time/1n,1)

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

.control
set num_threads=1
save i(vsup) i(vsupd) v(load)
tran 5n 10u 0 5n
fourier 1meg v(load)
let amp_ua = fourier11[1][1]/500*1e6

* whole cycles from 4 us to 10 us, both supplies
meas tran ivdd avg i(vsup) from=4u to=10u
meas tran ivddd avg i(vsupd) from=4u to=10u
let idd_ma = -(ivdd + ivddd)*1e3
let iddd_ua = -ivddd*1e6

* full drive must be reached, or the current says nothing about the supply at full drive
if (amp_ua lt 450) | (amp_ua gt 800)
  echo "idd: load current $&amp_ua uA is not full drive"
  let idd_ma = 100
end
echo "amp_ua = $&amp_ua"
echo "idd_ma = $&idd_ma"
echo "iddd_ua = $&iddd_ua"
.endc
.end
