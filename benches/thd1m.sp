KARDIX THD at 500 uA peak, 1 MHz
.param fsig=1meg periods=5
.include benches/thd.inc
.end
