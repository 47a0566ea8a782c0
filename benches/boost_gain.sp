KARDIX booster DC gain into a mirror cascode gate, for both input pairs
* Each booster drives the cascode of its mirror and the 6 x 6 um MIM capacitor on that gate.
* The cascode's source returns to inn through 100 Mohm, which closes the loop for DC as in the
* driver, while 10 uF holds inn for AC. The open-loop gain is then v(out) / (v(inp) - v(inn))
* at 10 Hz, the usual measurement with a large resistor and capacitor.

vsup vdd 0 dc {vdd}

* PMOS mirror case, inputs 0.3 V below vdd, where the n pair works
vrefp refp 0 dc {vdd - 0.3} ac 1
rrefp refp inpp 1k
ibnp vdd ibnp dc 10u
rbnp vdd ibnp 10meg
ibpp ibpp 0 dc 10u
rbpp ibpp 0 10meg
xbp vdd 0 inpp innp outp ibnp ibpp kx_boost

* cascode of kx_mirror_p, its bottom devices as 1.2 kohm at 0.3 V, its drain at the output level
xcasp zp outp bp vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=80 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xcgp vdd outp sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
rbp vdd bp 1.2k
vzp zsp 0 dc 1.6
rzp zsp zp 1k
rfbp bp innp 100meg
cfbp innp vdd 10u

* NMOS mirror case, inputs 0.3 V above vss, where the p pair works
vrefn refn 0 dc 0.3 ac 1
rrefn refn inpn 1k
ibnn vdd ibnn dc 10u
rbnn vdd ibnn 10meg
ibpn ibpn 0 dc 10u
rbpn ibpn 0 10meg
xbn vdd 0 inpn innn outn ibnn ibpn kx_boost

* cascode of kx_mirror_n, as above
xcasn zn outn an 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xcgn outn 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
rbn an 0 1.2k
vzn zsn 0 dc 1.6
rzn zsn zn 1k
rfbn an innn 100meg
cfbn innn 0 10u

.control
set num_threads=1
save v(inpp) v(innp) v(outp) v(inpn) v(innn) v(outn) v(vdd)
op
let supply = v(vdd)
let out_p_v = v(outp)
let out_n_v = v(outn)
let error_p_mv = 1000 * (v(innp) - v(inpp))
let error_n_mv = 1000 * (v(innn) - v(inpn))
echo "out_p_v = $&out_p_v"
echo "out_n_v = $&out_n_v"
echo "error_p_mv = $&error_p_mv"
echo "error_n_mv = $&error_n_mv"

* a railed output or a loop that has not settled means the booster does not work
let works_p = (out_p_v gt 0.3) & (out_p_v lt supply - 0.3) & (abs(error_p_mv) lt 50)
let works_n = (out_n_v gt 0.3) & (out_n_v lt supply - 0.3) & (abs(error_n_mv) lt 50)

ac dec 10 1 100
let gain_p = db(v(outp) / (v(inpp) - v(innp)))
let gain_n = db(v(outn) / (v(inpn) - v(innn)))
meas ac gain_p_raw find gain_p at=10
meas ac gain_n_raw find gain_n at=10
let gain_p_db = gain_p_raw * op1.works_p
let gain_n_db = gain_n_raw * op1.works_n
let gain_db = gain_p_db
if gain_n_db lt gain_p_db
  let gain_db = gain_n_db
end
echo "gain_p_db = $&gain_p_db"
echo "gain_n_db = $&gain_n_db"
echo "gain_db = $&gain_db"
.endc
.end
