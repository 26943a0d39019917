* Pump with its bias block, switches on and off, out held at vctrl: power-up
.include preamble.spice
.include pump_settings.spice

* Supplies, pump code and switches
* The bias block powers up first and the pump's supply, code and out follow
* once the bias has settled, as in the pump decks of blocks.py. With every
* supply on one ramp the run stopped at ff with a timestep too small in the bias
* core (xbias_on.pcore_a_1) at 105 ns under trap and at 28 ns under gear, both
* at 1 ns steps.
.param ramp=50n pump_start=250n stop=1u span=100n
.param pump_up={pump_start + ramp}
.csparam stop={stop}
.csparam settled={stop - span}
Vdd_bias vdd_bias 0 PWL(0 0 {ramp} {vdd})
Vdd vdd 0 PWL(0 0 {pump_start} 0 {pump_up} {vdd})
Vhigh high 0 PWL(0 0 {pump_start} 0 {pump_up} {vdd})
Vicp0 icp0 0 PWL(0 0 {pump_start} 0 {pump_up} {vdd*bit0})
Vicp1 icp1 0 PWL(0 0 {pump_start} 0 {pump_up} {vdd*bit1})
Vicp2 icp2 0 PWL(0 0 {pump_start} 0 {pump_up} {vdd*bit2})
Vicp3 icp3 0 PWL(0 0 {pump_start} 0 {pump_up} {vdd*bit3})
Vicp4 icp4 0 PWL(0 0 {pump_start} 0 {pump_up} {vdd*bit4})
Vhold_on out_on 0 PWL(0 0 {pump_start} 0 {pump_up} {vctrl})
Vhold_off out_off 0 PWL(0 0 {pump_start} 0 {pump_up} {vctrl})

* Both switches on: up and dn high
Xbias_on 0 0 0 nbias_on pbias_on nring_on vpre_on vdd_bias 0 bias
Xpump_on high 0 high 0 0 0 icp0 icp1 icp2 icp3 icp4 nbias_on pbias_on vpre_on out_on vdd 0 chargepump

* Both switches off: the currents go to the dummy node
Xbias_off 0 0 0 nbias_off pbias_off nring_off vpre_off vdd_bias 0 bias
Xpump_off 0 high 0 high 0 0 icp0 icp1 icp2 icp3 icp4 nbias_off pbias_off vpre_off out_off vdd 0 chargepump

* Samples every 10 ns are enough, because the noise deck needs only the last one.
.option method=trap interp
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save all
tran 10n $&stop 0 1n uic
wrdata powerup.txt all
meas tran pctl_on_moved_v PP v(xpump_on.pctl) from=$&settled to=$&stop
meas tran nbias_on_moved_v PP v(nbias_on) from=$&settled to=$&stop
meas tran pctl_off_moved_v PP v(xpump_off.pctl) from=$&settled to=$&stop
meas tran nbias_off_moved_v PP v(nbias_off) from=$&settled to=$&stop
rusage all
echo pump_powerup_done = 1
.endc
.end
