KARDIX tap resistance of kx_rx at codes 0, 32 and 63, through the decoders
.param vcmv = 1.6

vsup vdd 0 dc {vdd}

* string fed at x through 10 ohm, 20 mV above vrx, returned through vrx as in the core; the
* x feed carries the string current alone, since the well bias divider also returns to vrx
vxs xs 0 dc {vcmv + 0.02}
rxs xs x 10
vrefrx vrxs 0 dc {vcmv}
rvrx vrxs vrx 10
xdut vdd 0 x vrx sense bottom hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 kx_rx

* code bits held through 1 kohm in both phases, as the level shifters hold them
vb0 bs0 0 dc 0
vb1 bs1 0 dc 0
vb2 bs2 0 dc 0
vb3 bs3 0 dc 0
vb4 bs4 0 dc 0
vb5 bs5 0 dc 0
vn0 bsn0 0 dc {vdd}
vn1 bsn1 0 dc {vdd}
vn2 bsn2 0 dc {vdd}
vn3 bsn3 0 dc {vdd}
vn4 bsn4 0 dc {vdd}
vn5 bsn5 0 dc {vdd}
rb0 bs0 t0 1k
rb1 bs1 t1 1k
rb2 bs2 t2 1k
rb3 bs3 t3 1k
rb4 bs4 t4 1k
rb5 bs5 t5 1k
rn0 bsn0 tb0 1k
rn1 bsn1 tb1 1k
rn2 bsn2 tb2 1k
rn3 bsn3 tb3 1k
rn4 bsn4 tb4 1k
rn5 bsn5 tb5 1k
xdeclo vdd 0 t0 t1 t2 tb0 tb1 tb2 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 kx_dec3
xdechi vdd 0 t3 t4 t5 tb3 tb4 tb5 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 kx_dec3

* op-amp input pair on sense and bottom, 56/4 each, with its 20 uA tail
xmin ns sense tail 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=56 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16
xmib nb bottom tail 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=56 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16
rls vdd ns 50k
rlb vdd nb 50k
itail tail 0 dc 20u

.csparam vrail = {vdd}

.control
set num_threads=1
save v(sense) v(bottom) i(vxs)

* R_tap at the two ends and the middle of the trim range
let rt = vector(3)
let runs = 0
let n = 0
foreach k 0 32 63
  let level0 = vrail*($k - 2*floor($k/2))
  let level1 = vrail*(floor($k/2) - 2*floor($k/4))
  let level2 = vrail*(floor($k/4) - 2*floor($k/8))
  let level3 = vrail*(floor($k/8) - 2*floor($k/16))
  let level4 = vrail*(floor($k/16) - 2*floor($k/32))
  let level5 = vrail*(floor($k/32) - 2*floor($k/64))
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  alter vb4 dc = $&level4
  alter vb5 dc = $&level5
  alter vn0 dc = vrail - $&level0
  alter vn1 dc = vrail - $&level1
  alter vn2 dc = vrail - $&level2
  alter vn3 dc = vrail - $&level3
  alter vn4 dc = vrail - $&level4
  alter vn5 dc = vrail - $&level5
  op
  let rtap = (v(sense) - v(bottom))/(-i(vxs))
  let rt[n] = rtap
  echo "code $k rtap_ohm $&rtap"
  let runs = runs + 1
  let n = n + 1
  destroy $curplot
end

* trim range about code 32, the smaller of the two sides; an open path or a missing code
* gives an impossible range
let down_pct = 100*(1 - rt[0]/rt[1])
let up_pct = 100*(rt[2]/rt[1] - 1)
let trim_range_pct = down_pct
if up_pct < down_pct
  let trim_range_pct = up_pct
end
if runs < 3 or rt[0] <= 0 or rt[0] > 1e4 or rt[2] > 1e4
  let trim_range_pct = -1e6
end
echo "down $&down_pct up $&up_pct"
echo "trim_range_pct = $&trim_range_pct"
.endc
.end
