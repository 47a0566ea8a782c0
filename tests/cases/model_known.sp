* known driver for the model benches, in place of kardix_core: an X current of (inp - vcm)/160 ohm
* returned through vrx, copied through a zero at 60 MHz and a pole at 20 MHz, bent by
* a2 = 2e-3, b2 = 0.5 ns, a3 = 1e-3 and b3 = 0.2 ns about i_ref = 500 uA, and driven into
* 200 kohm in parallel with 1 pF
.subckt model_known vdd vss vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5
gx vdd xs inp vcm {1/160}
vxs xs vrx 0

* 500 ohm in series with 1 kohm parallel 7.9577 pF: 1.5 kohm at DC, pole 20 MHz, zero 60 MHz
fpz vss copy vxs 1
rpz1 copy mid 500
rpz2 mid vss 1k
cpz2 mid vss 7.9577p

* x is the copy over i_ref; powers are products, because x**3 came out even in ngspice
bx x vss v = v(copy)/0.75
bout vdd out i = 500u*(v(x) + 2m*v(x)*v(x) + 0.5n*v(x)*ddt(v(x)) + 1m*v(x)*v(x)*v(x)
+ + 0.2n*v(x)*v(x)*ddt(v(x)))
rknown out vss 200k
cknown out vss 1p
.ends model_known
