KARDIX THD at 10 MHz, 80 mV peak at code 32, 500 ohm
.param fsig=10meg periods=12
.include benches/thd.inc
.end
