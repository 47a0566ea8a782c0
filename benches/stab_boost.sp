KARDIX booster loop phase margins, Tian probes at the four booster outputs
.param pwr0=1 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include build/spice/kardix_core_cut_boost.spice
vinp inps 0 dc {vcmv}

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5
+ gp gp_r gc gc_r gn gn_r gcn gcn_r kardix_core_cut_boost
cblk out load 100n
rl load 0 {rload}
.include benches/servo.inc

* probes from each booster output to the mirror gates it drives
vinj_gp gp_r gp dc 0 ac 0
iinj_gp 0 gp_r dc 0 ac 0
vinj_gc gc_r gc dc 0 ac 0
iinj_gc 0 gc_r dc 0 ac 0
vinj_gn gn_r gn dc 0 ac 0
iinj_gn 0 gn_r dc 0 ac 0
vinj_gcn gcn_r gcn dc 0 ac 0
iinj_gcn 0 gcn_r dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gp) v(gp_r) v(gc) v(gc_r) v(gn) v(gn_r) v(gcn) v(gcn_r) v(out) v(vdd)
save i(vinj_gp) i(vinj_gc) i(vinj_gn) i(vinj_gcn)
foreach state quiet pos neg
  alter vinp dc = 1.6
  strcmp positive $state pos
  if $positive = 0
    alter vinp dc = 1.68
  end
  strcmp negative $state neg
  if $negative = 0
    alter vinp dc = 1.52
  end
  op
  let out_error = abs(v(out) - 1.6)
  let out_v = v(out)
  echo "boost_{$state}_out_v = $&out_v"

  * a booster output within 0.3 V of a rail has saturated, and its loop gain means nothing
  let supply = v(vdd)
  let gate_low = min(min(v(gp), v(gc)), min(v(gn), v(gcn)))
  let gate_high = max(max(v(gp), v(gc)), max(v(gn), v(gcn)))
  let railed = (gate_low lt 0.3) | (gate_high gt supply - 0.3)
  echo "boost_{$state}_gate_low_v = $&gate_low"
  echo "boost_{$state}_gate_high_v = $&gate_high"
  if (out_error lt 0.05) & (railed eq 0)
    foreach loop gp gc gn gcn
      alter vinj_{$loop} acmag = 1
      ac dec 20 1k 2g
      wrdata boost_{$loop}_{$state}_v.txt v({$loop}) v({$loop}_r)
      alter vinj_{$loop} acmag = 0
      alter iinj_{$loop} acmag = 1
      ac dec 20 1k 2g
      wrdata boost_{$loop}_{$state}_i.txt i(vinj_{$loop})
      alter iinj_{$loop} acmag = 0
    end
  else
    echo "stab_boost: out is not at vcm, or a booster has saturated, in state {$state}"
  end
end
.endc
.end
