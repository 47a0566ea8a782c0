KARDIX common-mode loop phase margin, Tian probe at the OTA input, 500 ohm and 1.2 kohm
.param pwr0=1 code=32 rload=500
.include benches/fixture.inc
.include benches/trim_pins.inc
.include build/spice/kardix_core_cut_cm.spice
vinp inps 0 dc {vcmv}

xdut vdd 0 vddd inp vcm vrx ibias probe_l trim0 trim1 trim2 trim3 trim4 trim5 probe_r kardix_core_cut_cm
cblk probe_l load 100n
rl load 0 {rload}

* probe from the output node (l) to the OTA sense input (r)
vinj probe_r probe_l dc 0 ac 0
iinj 0 probe_r dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(probe_l) v(probe_r) i(vinj)
foreach load 500 1.2k
  alter rl resistance = {$load}
  op
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 0.01 1meg
  wrdata cm_r{$load}_v.txt v(probe_l) v(probe_r)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 0.01 1meg
  wrdata cm_r{$load}_i.txt i(vinj)
  alter iinj acmag = 0
end
.endc
.end
