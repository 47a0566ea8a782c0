KARDIX harmonics at 500 uA peak, 200 kHz, for the model fit
.param fsig=200k periods=6
.include benches/thd.inc
.end
