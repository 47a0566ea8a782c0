KARDIX harmonics at 80 mV peak, code 32, 200 kHz, for the model fit
.param fsig=200k periods=6
.include benches/thd.inc
.end
