* known driver for the zout bench: 100 kohm in parallel with 1 pF in place of kardix_core,
* with an X current of (inp - vrx)/160 ohm returned through vrx and copied into out
.subckt zout_known vdd vss vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5
rknown out vcm 100k
cknown out vss 1p
gx vdd xs inp vrx 6.25m
vxs xs vrx 0
fcopy vdd out vxs 1
.ends zout_known
