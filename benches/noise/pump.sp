* Pump output current noise with its bias block, switches on and off, out held at vctrl
.include preamble.spice
.include pump_settings.spice

* Supplies, pump code and held outputs at their power-up values
Vdd_bias vdd_bias 0 {vdd}
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vicp0 icp0 0 {vdd*bit0}
Vicp1 icp1 0 {vdd*bit1}
Vicp2 icp2 0 {vdd*bit2}
Vicp3 icp3 0 {vdd*bit3}
Vicp4 icp4 0 {vdd*bit4}
Vhold_on out_on 0 dc {vctrl} ac 1
Vhold_off out_off 0 dc {vctrl} ac 1

* Both switches on: up and dn high
Xbias_on 0 0 0 nbias_on pbias_on nring_on vpre_on vdd_bias 0 bias
Xpump_on high 0 high 0 0 0 icp0 icp1 icp2 icp3 icp4 nbias_on pbias_on vpre_on out_on vdd 0 chargepump

* Both switches off: the currents go to the dummy node
Xbias_off 0 0 0 nbias_off pbias_off nring_off vpre_off vdd_bias 0 bias
Xpump_off 0 high 0 high 0 0 icp0 icp1 icp2 icp3 icp4 nbias_off pbias_off vpre_off out_off vdd 0 chargepump

* Output currents as voltages
* A current-controlled source adds no noise of its own, where a sense resistor
* would swamp the pump's noise with its own.
Hsense_on sense_on 0 Vhold_on 1
Hsense_off sense_off 0 Vhold_off 1

* Operating point
* Newton from the power-up state converges once every node has 1 GOhm to
* ground, which adds no noise and under 1 nA. With the preamble's 1 TOhm it did
* not converge at tt, where gmin stepping then failed after some 10 s, and at ff
* source stepping failed too. Gmin stepping is left out for that reason. The
* operating point is checked against the power-up state.
.include pump_nodeset.spice
.option rshunt=1e9 gminsteps=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
wrdata pump_op.txt all
noise v(sense_on) Vhold_on dec 20 10k 100meg
setplot noise1
wrdata pump_on_noise.txt onoise_spectrum
noise v(sense_off) Vhold_off dec 20 10k 100meg
setplot noise3
wrdata pump_off_noise.txt onoise_spectrum
rusage all
echo pump_noise_done = 1
.endc
.end
