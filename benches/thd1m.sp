KARDIX THD at 1 MHz, 80 mV peak at code 32, 500 ohm
.param fsig=1meg periods=5
.include benches/thd.inc
.end
