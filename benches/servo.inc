* dc-only servo at out: sinks exactly the X current (read in the vrx return) so that a
* driver held at a current peak keeps out at vcm; above 1e-9 Hz it is open
hx hxn 0 vrefrx 1
rlp hxn lpf 1g
clp lpf 0 1
gsrv out 0 lpf 0 1
