* trim code from 1.8 V logic drivers through 50 ohm; the deck sets pwr0 and code

.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}

* trim drivers, 1.8 V logic through 50 ohm
vtr0 trs0 0 dc {vddd*b0} pwl(0 {vddd*pwr0*b0} 10u {vddd*b0})
vtr1 trs1 0 dc {vddd*b1} pwl(0 {vddd*pwr0*b1} 10u {vddd*b1})
vtr2 trs2 0 dc {vddd*b2} pwl(0 {vddd*pwr0*b2} 10u {vddd*b2})
vtr3 trs3 0 dc {vddd*b3} pwl(0 {vddd*pwr0*b3} 10u {vddd*b3})
vtr4 trs4 0 dc {vddd*b4} pwl(0 {vddd*pwr0*b4} 10u {vddd*b4})
vtr5 trs5 0 dc {vddd*b5} pwl(0 {vddd*pwr0*b5} 10u {vddd*b5})
rtr0 trs0 trim0 50
rtr1 trs1 trim1 50
rtr2 trs2 trim2 50
rtr3 trs3 trim3 50
rtr4 trs4 trim4 50
rtr5 trs5 trim5 50
