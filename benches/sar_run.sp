KARDIX SAR trim controller on the transistor driver, through d_cosim
.param pwr0=1 code=32 rload=500 vpk=0.08 fsig=100k
.include benches/fixture.inc
.include spice/kardix_core.spice
binp inps 0 v = {vcmv} + {vpk}*cos(2*pi*{fsig}*time)*min(time/1n,1)

xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 kardix_core
cblk out load 100n
rl load 0 {rload}

* tester: 2 MHz clock with 2 ns edges, and a comparator at 500 uA through 500 ohm
vclk clka 0 pulse(0 {vddd} 0 2n 2n 248n 500n)
aclk [clka] [clk] clock_in
.model clock_in adc_bridge in_low={vddd/2} in_high={vddd/2}
acmp [load] [cmp] level_cmp
.model level_cmp adc_bridge in_low=0.25 in_high=0.25

* controller and tester logic in Icarus
asar [clk cmp] [t5 t4 t3 t2 t1 t0 done] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["SAR_VVP"]

* 1.8 V output drivers through 50 ohm
adrv [t5 t4 t3 t2 t1 t0 done] [ts5 ts4 ts3 ts2 ts1 ts0 dones] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
rtr0 ts0 trim0 50
rtr1 ts1 trim1 50
rtr2 ts2 trim2 50
rtr3 ts3 trim3 50
rtr4 ts4 trim4 50
rtr5 ts5 trim5 50
rdone dones 0 100k

.control
set num_threads=1
save v(load) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(dones)
tran 10n 80u 0 20n
foreach pin trim0 trim1 trim2 trim3 trim4 trim5 dones
  meas tran final_{$pin} find v({$pin}) at=79u
end
.endc
.end
