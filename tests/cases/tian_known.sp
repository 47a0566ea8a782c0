known two-pole loop for the Tian probe measurement
.param gain=-1000 zout=1k rin=10k
.param f1=1k f2=2meg
e1 n1a 0 r 0 {gain}
r1 n1a n1 1k
c1 n1 0 {1/(2*3.14159265359*f1*1k)}
e2 n2a 0 n1 0 1
r2 n2a n2 1k
c2 n2 0 {1/(2*3.14159265359*f2*1k)}
e3 d 0 n2 0 1
rout d l {zout}
rload r 0 {rin}

* probe from l to r
vinj r l dc 0 ac 0
iinj 0 r dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter vinj acmag=1
ac dec 50 10 1g
wrdata known_v.txt v(l) v(r)
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 10 1g
wrdata known_i.txt i(vinj)
.endc
.end
