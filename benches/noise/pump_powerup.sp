* Pump with its bias block, switches on and off, out held at vctrl: power-up
.include preamble.spice
.include pump_settings.spice

* Supplies, pump code and switches, ramped together from 0 V
.param ramp=50n stop=0.8u span=100n
.csparam stop={stop}
.csparam settled={stop - span}
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vhigh high 0 PWL(0 0 {ramp} {vdd})
Vicp0 icp0 0 PWL(0 0 {ramp} {vdd*bit0})
Vicp1 icp1 0 PWL(0 0 {ramp} {vdd*bit1})
Vicp2 icp2 0 PWL(0 0 {ramp} {vdd*bit2})
Vicp3 icp3 0 PWL(0 0 {ramp} {vdd*bit3})
Vicp4 icp4 0 PWL(0 0 {ramp} {vdd*bit4})
Vhold_on out_on 0 PWL(0 0 {ramp} {vctrl})
Vhold_off out_off 0 PWL(0 0 {ramp} {vctrl})

* Both switches on: up and dn high
Xbias_on 0 0 0 nbias_on pbias_on nring_on vpre_on vdd 0 bias
Xpump_on high 0 high 0 0 0 icp0 icp1 icp2 icp3 icp4 nbias_on pbias_on vpre_on out_on vdd 0 chargepump

* Both switches off: the currents go to the dummy node
Xbias_off 0 0 0 nbias_off pbias_off nring_off vpre_off vdd 0 bias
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
