KARDIX 3-to-8 decoder output levels on the sense switch gates, all eight codes
.param vcmv = 1.6

vsup vdd 0 dc {vdd}

* code bits as the level shifters deliver them, both phases, through 1 kohm
vb0 bs0 0 dc 0
vb1 bs1 0 dc 0
vb2 bs2 0 dc 0
vn0 bsn0 0 dc {vdd}
vn1 bsn1 0 dc {vdd}
vn2 bsn2 0 dc {vdd}
rb0 bs0 t0 1k
rb1 bs1 t1 1k
rb2 bs2 t2 1k
rn0 bsn0 tb0 1k
rn1 bsn1 tb1 1k
rn2 bsn2 tb2 1k

xdut vdd 0 t0 t1 t2 tb0 tb1 tb2 y0 y1 y2 y3 y4 y5 y6 y7 kx_dec3

* each output loaded as a sel_hi line of kx_rx: the NMOS gate of a second-level switch on a
* tap at the common-mode level, and the inverter that makes its complement
vtap tap 0 dc {vcmv}
vpw pwb 0 dc {0.875*vcmv}
.subckt sel_load y vdd vss tap pwb
xmsw tap y tap pwb sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmpi yb y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni yb y vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xl0 y0 vdd 0 tap pwb sel_load
xl1 y1 vdd 0 tap pwb sel_load
xl2 y2 vdd 0 tap pwb sel_load
xl3 y3 vdd 0 tap pwb sel_load
xl4 y4 vdd 0 tap pwb sel_load
xl5 y5 vdd 0 tap pwb sel_load
xl6 y6 vdd 0 tap pwb sel_load
xl7 y7 vdd 0 tap pwb sel_load

.csparam vrail = {vdd}

.control
set num_threads=1
save y0 y1 y2 y3 y4 y5 y6 y7

* worst distance of any output from its rail: the selected one from vdd, the rest from vss
let worst = 0
let runs = 0
foreach k 0 1 2 3 4 5 6 7
  let bit0 = $k - 2*floor($k/2)
  let bit1 = floor($k/2) - 2*floor($k/4)
  let bit2 = floor($k/4) - 2*floor($k/8)
  let level0 = vrail*bit0
  let level1 = vrail*bit1
  let level2 = vrail*bit2
  let inv0 = vrail*(1 - bit0)
  let inv1 = vrail*(1 - bit1)
  let inv2 = vrail*(1 - bit2)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vn0 dc = $&inv0
  alter vn1 dc = $&inv1
  alter vn2 dc = $&inv2
  op
  let outs = vector(8)
  let outs[0] = v(y0)
  let outs[1] = v(y1)
  let outs[2] = v(y2)
  let outs[3] = v(y3)
  let outs[4] = v(y4)
  let outs[5] = v(y5)
  let outs[6] = v(y6)
  let outs[7] = v(y7)
  let j = 0
  while j < 8
    if j = $k
      let miss = vrail - outs[j]
    else
      let miss = abs(outs[j])
    end
    if miss > worst
      let worst = miss
    end
    let j = j + 1
  end
  let selected = outs[$k]
  echo "code $k selected_v $&selected"
  let runs = runs + 1
  destroy $curplot
end

* all eight codes must have run
let level_err_mv = worst * 1e3
if runs < 8
  let level_err_mv = 1e6
end
echo "level_err_mv = $&level_err_mv"
.endc
.end
