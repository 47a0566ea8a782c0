KARDIX harmonics at 500 uA peak, 5 MHz, for the model fit
.param fsig=5meg periods=20
.include benches/thd.inc
.end
