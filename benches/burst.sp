* Held step of the RC calibration's forced burst with the detector running
.include preamble.spice

* Timing
* The sequencer's flops run on ref, so preset, force, pfd_hold and icp change
* together half a nanosecond after a ref edge. The clocks start two ref edges
* before the burst and stop one after it, and the held step is read 50 to 80 ns
* after its end.
.param period=4n edge=25p ramp=30n lead=1n cycles=9
.param first_edge=640n
.param burst_start={first_edge + period + 0.5n}
.param burst_end={burst_start + 6*period}
.param settle_start={burst_start - 100n}
.param hold_start={burst_end + 50n}
.param hold_end={burst_end + 80n}
.param stop={hold_end + 1n}
.param level={0.3 + 2*0.049}
.csparam burst_start={burst_start}
.csparam settle_start={settle_start}
.csparam hold_start={hold_start}
.csparam hold_end={hold_end}
.csparam stop={stop}

* Supply, ramped from 0 V
Vdd vdd 0 PWL(0 0 {ramp} {vdd})

* Sequencer outputs
* The copies tie vsel to 2 and ctrim to 6, and icp2 alone carries the burst's code 4.
Vpreset preset 0 PWL(0 0 {ramp} {vdd} {burst_start} {vdd} {burst_start + edge} 0)
Vforce force 0 PWL(0 0 {burst_start} 0 {burst_start + edge} {vdd} {burst_end} {vdd} {burst_end + edge} 0)
Vicp2 icp2 0 PWL(0 0 {burst_start} 0 {burst_start + edge} {vdd} {burst_end} {vdd} {burst_end + edge} 0)
Vpfd_hold pfd_hold 0 PWL(0 0 {burst_end} 0 {burst_end + edge} {vdd})

* Clocks
* Each source rides on the supply and dips to 0 V, so its kit inverter rises at
* first_edge + k*period (ref) or one lead earlier (div ahead). ref is high for
* three quarters of a period and div for one quarter, so every falling edge
* meets a rising one and the guards below serve two instants a period. The
* detector acts on rising edges alone.
* div ahead stops one edge before ref, as when the ring runs slow of the
* reference. pfd_hold rises as force falls and keeps both detectors in reset
* through the hold, so neither copy's up or dn closes a steering switch after
* the burst.
Vref_clock ref_source vdd PULSE(0 {-vdd} {first_edge - edge/2} {edge} {edge} {period - lead - edge} {period} {cycles})
Vahead_clock ahead_source vdd PULSE(0 {-vdd} {first_edge - lead - edge/2} {edge} {edge} {lead - edge} {period} {cycles - 1})

* Step guards
* The kit's cards have no voltage limiting, and one Newton step that overshoots
* ends the run with "timestep too small". At ff the detector stops in the supply
* ramp and the bias in its start-up at 1 ns steps, and at every corner the
* detector stops inside its response to an edge at steps of 6 ps or more.
* ngspice takes its first step after a breakpoint at a tenth of the gap to the
* next one, so these sources only place corners: every 0.2 ns through the ramp,
* every 1 ns through the bias start-up, and every 10 ps from 20 ps before to
* 210 ps after each clock edge, falling edges included, and after the rise of
* pfd_hold, which resets the copy with div held low (ss stopped there without).
Vramp_guard ramp_guard 0 PULSE(0 1 10n 0.2n 0.2n 0.2n 0.8n 19)
Vstart_guard start_guard 0 PULSE(0 1 25n 1n 1n 1n 4n 32)
Vedge_guard0 edge_guard0 0 PULSE(0 1 {first_edge - lead - 20p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard1 edge_guard1 0 PULSE(0 1 {first_edge - lead + 0p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard2 edge_guard2 0 PULSE(0 1 {first_edge - lead + 20p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard3 edge_guard3 0 PULSE(0 1 {first_edge - lead + 40p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard4 edge_guard4 0 PULSE(0 1 {first_edge - lead + 60p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard5 edge_guard5 0 PULSE(0 1 {first_edge - lead + 80p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard6 edge_guard6 0 PULSE(0 1 {first_edge - lead + 100p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard7 edge_guard7 0 PULSE(0 1 {first_edge - lead + 120p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard8 edge_guard8 0 PULSE(0 1 {first_edge - lead + 140p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard9 edge_guard9 0 PULSE(0 1 {first_edge - lead + 160p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard10 edge_guard10 0 PULSE(0 1 {first_edge - lead + 180p} 10p 10p {lead - 10p} {period} {cycles})
Vedge_guard11 edge_guard11 0 PULSE(0 1 {first_edge - lead + 200p} 10p 10p {lead - 10p} {period} {cycles})
Vhold_guard hold_guard 0 PULSE(0 1 {burst_end - 20p} 10p 10p 10p 40p 6)

* Copies
* In the chip vctrl drives only the ring's input gate, a few fF beside 12 pF, so
* it is left unloaded as in the pfdcp bench. A ring held off (no supply) on each
* vctrl moved both steps by 0.08% and the step error by 0.002 points in a
* development run at tt, for a fifth more CPU.

* Copy with the divider held low
Xref_inverter_low 0 vdd ref_source ref_low INVx1_ASAP7_75t_R
Xdiv_inverter_low 0 vdd vdd div_low INVx1_ASAP7_75t_R
Xbias_low 0 vdd 0 nbias_low pbias_low nring_low vpre_low vdd 0 bias
Xpfd_low ref_low div_low pfd_hold up_low upb_low dn_low dnb_low vdd 0 pfd
Xpump_low up_low upb_low dn_low dnb_low preset force 0 0 icp2 0 0 nbias_low pbias_low vpre_low
+ cpout_low vdd 0 chargepump
Xfilter_low cpout_low vctrl_low 0 vdd vdd 0 vdd 0 loopfilter

* Copy with the divider edge ahead
Xref_inverter_ahead 0 vdd ref_source ref_ahead INVx1_ASAP7_75t_R
Xdiv_inverter_ahead 0 vdd ahead_source div_ahead INVx1_ASAP7_75t_R
Xbias_ahead 0 vdd 0 nbias_ahead pbias_ahead nring_ahead vpre_ahead vdd 0 bias
Xpfd_ahead ref_ahead div_ahead pfd_hold up_ahead upb_ahead dn_ahead dnb_ahead vdd 0 pfd
Xpump_ahead up_ahead upb_ahead dn_ahead dnb_ahead preset force 0 0 icp2 0 0 nbias_ahead pbias_ahead vpre_ahead
+ cpout_ahead vdd 0 chargepump
Xfilter_ahead cpout_ahead vctrl_ahead 0 vdd vdd 0 vdd 0 loopfilter

* Filter at the preset level
* C1 would take microseconds to follow vpre through the preset gate, so every
* filter node starts at the level and the preset only trims it.
.ic v(xfilter_low.c1top)={level*vdd} v(cpout_low)={level*vdd} v(vctrl_low)={level*vdd}
+ v(xfilter_ahead.c1top)={level*vdd} v(cpout_ahead)={level*vdd} v(vctrl_ahead)={level*vdd}

.option klu
.control
tran 0.1n $&stop 0 1n uic

* Level before the burst
* The preset still trims C1 through R1 when it opens, so vctrl sits about 0.7 mV
* above the top of C1. Without a burst the filter shares out to the mean of its
* three nodes weighted by C1:C2:C3 = 100:2:1 (every trim code), so the step is
* read from that mean. In a development run at tt a copy with no burst held
* within 3 uV of it.
meas tran c1_low find v(xfilter_low.c1top) at=$&burst_start
meas tran in_low find v(cpout_low) at=$&burst_start
meas tran out_low find v(vctrl_low) at=$&burst_start
meas tran c1_ahead find v(xfilter_ahead.c1top) at=$&burst_start
meas tran in_ahead find v(cpout_ahead) at=$&burst_start
meas tran out_ahead find v(vctrl_ahead) at=$&burst_start

* Held level and its drift
meas tran held_low avg v(vctrl_low) from=$&hold_start to=$&hold_end
meas tran first_low find v(vctrl_low) at=$&hold_start
meas tran last_low find v(vctrl_low) at=$&hold_end
meas tran held_ahead avg v(vctrl_ahead) from=$&hold_start to=$&hold_end
meas tran first_ahead find v(vctrl_ahead) at=$&hold_start
meas tran last_ahead find v(vctrl_ahead) at=$&hold_end

* pctl over the 100 ns before the burst
meas tran pctl_min_low min v(xpump_low.pctl) from=$&settle_start to=$&burst_start
meas tran pctl_max_low max v(xpump_low.pctl) from=$&settle_start to=$&burst_start
meas tran pctl_min_ahead min v(xpump_ahead.pctl) from=$&settle_start to=$&burst_start
meas tran pctl_max_ahead max v(xpump_ahead.pctl) from=$&settle_start to=$&burst_start

let step_low_mv = 1000*(held_low - (100*c1_low + 2*in_low + out_low)/103)
let step_ahead_mv = 1000*(held_ahead - (100*c1_ahead + 2*in_ahead + out_ahead)/103)
let drift_low_mv = 1000*(last_low - first_low)
let drift_ahead_mv = 1000*(last_ahead - first_ahead)
let pctl_low_mv = 1000*(pctl_max_low - pctl_min_low)
let pctl_ahead_mv = 1000*(pctl_max_ahead - pctl_min_ahead)
echo burst step_low_mv $&step_low_mv step_ahead_mv $&step_ahead_mv drift_low_mv $&drift_low_mv drift_ahead_mv $&drift_ahead_mv pctl_low_mv $&pctl_low_mv pctl_ahead_mv $&pctl_ahead_mv
.endc
.end
