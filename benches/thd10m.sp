KARDIX THD at 500 uA peak, 10 MHz
.param fsig=10meg periods=12
.include benches/thd.inc
.end
