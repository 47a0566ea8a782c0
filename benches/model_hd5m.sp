KARDIX harmonics at 80 mV peak, code 32, 5 MHz, for the model fit
.param fsig=5meg periods=20
.include benches/thd.inc
.end
