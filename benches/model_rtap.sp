KARDIX tap resistance of every trim code, kx_rx with its level shifters and decoders
.param pwr0=1 code=32
.include benches/fixture.inc
.include benches/trim_pins.inc
vinp inps 0 dc {vcmv}

* string fed at x through 10 ohm, 20 mV above vrx, returned through vrx as in the core; the x feed
* carries the string current alone, since the well bias divider of the switches also returns to vrx
vxs xs 0 dc {vcmv + 0.02}
rxs xs x 10
xrx vdd 0 x vrx sense bottom sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 kx_rx

* trim code, 1.8 V to vdd
xls0 vddd vdd 0 trim0 t0 tb0 kx_lshift
xls1 vddd vdd 0 trim1 t1 tb1 kx_lshift
xls2 vddd vdd 0 trim2 t2 tb2 kx_lshift
xls3 vddd vdd 0 trim3 t3 tb3 kx_lshift
xls4 vddd vdd 0 trim4 t4 tb4 kx_lshift
xls5 vddd vdd 0 trim5 t5 tb5 kx_lshift
xdeclo vdd 0 t0 t1 t2 tb0 tb1 tb2 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 kx_dec3
xdechi vdd 0 t3 t4 t5 tb3 tb4 tb5 sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 kx_dec3

* sense pair loaded by the op-amp input, with its bias
xbias vdd 0 ibias ibn_op ibn_buf ibn_bpi ibn_bpo ibn_bni ibn_bno ibn_mnr ibn_cm
+ ibp_buf ibp_bpi ibp_bpo ibp_bni ibp_bno ibp_mpr ibp_mpb ibp_cm kx_bias
xop vdd 0 inp vcm sense bottom v2 ibn_op kx_opamp

* wire loads as estimated in the core
cw_x x 0 7f
cw_sense sense 0 7f
cw_bottom bottom 0 7f
cw_v2 v2 0 4f

.csparam vlogic={vddd}

.control
set num_threads=1
save v(sense) v(bottom) i(vxs)

* R_tap is read at DC, because in AC the open-loop op-amp swings v2 by volts and its gate
* capacitance then draws current from the taps. Codes are set by the trim sources alone, since a
* reset would drop the temperature option, and an alter ahead of the first analysis is lost.
op
foreach celsius MODEL_TEMPS
  option temp = $celsius
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let level0 = vlogic*($k - 2*floor($k/2))
    let level1 = vlogic*(floor($k/2) - 2*floor($k/4))
    let level2 = vlogic*(floor($k/4) - 2*floor($k/8))
    let level3 = vlogic*(floor($k/8) - 2*floor($k/16))
    let level4 = vlogic*(floor($k/16) - 2*floor($k/32))
    let level5 = vlogic*(floor($k/32) - 2*floor($k/64))
    alter vtr0 dc = $&level0
    alter vtr1 dc = $&level1
    alter vtr2 dc = $&level2
    alter vtr3 dc = $&level3
    alter vtr4 dc = $&level4
    alter vtr5 dc = $&level5
    op
    let rtap = (v(sense) - v(bottom))/(-i(vxs))
    echo "rtap_ohm $celsius $k $&rtap"
    destroy $curplot
  end
end
.endc
.end
