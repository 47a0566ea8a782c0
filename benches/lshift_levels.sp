KARDIX level shifter output levels, both states, with kx_dec3's input gates as load

vsup vdd 0 dc {vdd}
vsupd vddd 0 dc {vddd}

* 1.8 V driver with 1 ns edges through 50 ohm, low, high, low again
vdrv drv 0 pulse(0 {vddd} 100n 1n 1n 200n 1000n)
rdrv drv a 50

xls vddd vdd 0 a y yb kx_lshift

* Each output drives one input of kx_dec3: four pmos of W = 1 um and four nmos of W = 3 um,
* L = 0.5 um, their sources on the rails.
.subckt decin in vdd
xp1 vdd in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp2 vdd in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp3 vdd in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp4 vdd in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xn1 0 in 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
xn2 0 in 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
xn3 0 in 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
xn4 0 in 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
.ends
xly y vdd decin
xlyb yb vdd decin

.control
set num_threads=1
save v(a) v(y) v(yb) v(vdd)
tran 0.1n 500n

* levels settled before the rise, on the high input and after the fall
meas tran y_lo0 find v(y) at=95n
meas tran yb_hi0 find v(yb) at=95n
meas tran y_hi find v(y) at=295n
meas tran yb_lo find v(yb) at=295n
meas tran y_lo find v(y) at=495n
meas tran yb_hi find v(yb) at=495n
meas tran t_rise when v(y)=1.65 rise=1
meas tran t_fall when v(y)=1.65 fall=1

let supply = v(vdd)[0]
let err_y_mv = 1000 * max(max(abs(y_lo0), abs(y_lo)), abs(supply - y_hi))
let err_yb_mv = 1000 * max(max(abs(supply - yb_hi0), abs(supply - yb_hi)), abs(yb_lo))
let level_err_mv = max(err_y_mv, err_yb_mv)
let delay_rise_ns = (t_rise - 100.5n) * 1e9
let delay_fall_ns = (t_fall - 300.5n) * 1e9

* an output that did not switch leaves its level a whole supply away; a missing
* crossing means the run did not complete
if (t_rise lt 100n) | (t_fall lt 300n)
  echo "lshift_levels: y did not cross mid-supply on both edges"
  let level_err_mv = 99999
end
echo "err_y_mv = $&err_y_mv"
echo "err_yb_mv = $&err_yb_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "level_err_mv = $&level_err_mv"
.endc
.end
