* sources and references shared by the driver benches
* the deck sets pwr0: 1 starts from the operating point, 0 ramps every supply from zero

.param vcmv = 1.6

* supplies, 10 us ramp
vsup vdd 0 dc {vdd} pwl(0 {vdd*pwr0} 10u {vdd})
vsupd vddd 0 dc {vddd} pwl(0 {vddd*pwr0} 10u {vddd})

* system references
vrefcm vcms 0 dc {vcmv} pwl(0 {vcmv*pwr0} 10u {vcmv})
rvcm vcms vcm 1k
vrefrx vrxs 0 dc {vcmv} pwl(0 {vcmv*pwr0} 10u {vcmv})
rvrx vrxs vrx 10
ibias vdd ibias dc 10u pwl(0 {10u*pwr0} 10u 10u)
ribias vdd ibias 10meg

* input through 50 ohm, the deck drives inps
rinp inps inp 50
