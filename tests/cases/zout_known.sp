* known driver for the zout bench: 100 kohm in parallel with 1 pF in place of kardix_core
.subckt zout_known vdd vss vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5
rknown out vcm 100k
cknown out vss 1p
.ends zout_known
