KARDIX main loop phase margin, Tian probe at the op-amp output, codes 0, 32 and 63, both peaks
.param pwr0=1 code=0 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include build/spice/kardix_core_cut_main.spice
vinp inps 0 dc {vcmv}

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 probe_l probe_r kardix_core_cut_main
cblk out load 100n
rl load 0 {rload}
.include benches/servo.inc

* probe from the op-amp output (l) to the buffer input (r)
vinj probe_r probe_l dc 0 ac 0
iinj 0 probe_r dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(probe_l) v(probe_r) i(vinj) v(out) v(vdd) v(xdut.gp) v(xdut.gc) v(xdut.gn) v(xdut.gcn)
foreach code 0 32 63
  foreach side pos neg
    alterparam code = {$code}
    reset
    strcmp negative $side neg
    if $negative = 0
      alter vinp dc = 1.52
    else
      alter vinp dc = 1.68
    end
    op
    let out_error = abs(v(out) - 1.6)
    let out_v = v(out)
    echo "main_c{$code}{$side}_out_v = $&out_v"
    let supply = v(vdd)
    let gate_low = min(min(v(xdut.gp), v(xdut.gc)), min(v(xdut.gn), v(xdut.gcn)))
    let gate_high = max(max(v(xdut.gp), v(xdut.gc)), max(v(xdut.gn), v(xdut.gcn)))
    let railed = (gate_low lt 0.3) | (gate_high gt supply - 0.3)
    if (out_error lt 0.05) & (railed eq 0)
      alter vinj acmag = 1
      alter iinj acmag = 0
      ac dec 20 1k 2g
      wrdata main_c{$code}{$side}_v.txt v(probe_l) v(probe_r)
      alter vinj acmag = 0
      alter iinj acmag = 1
      ac dec 20 1k 2g
      wrdata main_c{$code}{$side}_i.txt i(vinj)
    else
      echo "stab_main: out is not at vcm, or a booster has saturated, at code {$code}, {$side} peak"
    end
  end
end
.endc
.end
