* Loop filter droop after whole-window moves of vctrl, against the ideal filter
.include preamble.spice

* Trim code and timing
.param code=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param ratio={0.38 + 0.06*code}
.param top=0.445 bottom=0.205 amps=10u
.param ramp=100n release=1u edge=20n idle=2u
.param move={ratio*16.48p*cap_scale*(top - bottom)/amps}
.param down_start=1.2u
.param down_end={down_start + move + edge}
.param up_start={down_end + idle}
.param up_end={up_start + move + edge}
.param stop={up_end + idle + 10n}
.csparam down_end={down_end}
.csparam up_end={up_end}
.csparam idle={idle}
.csparam stop={stop}

* Supplies and trim bits, ramped together from 0 V
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vctrim0 ctrim0 0 PWL(0 0 {ramp} {vdd*bit0})
Vctrim1 ctrim1 0 PWL(0 0 {ramp} {vdd*bit1})
Vctrim2 ctrim2 0 PWL(0 0 {ramp} {vdd*bit2})
Vctrim3 ctrim3 0 PWL(0 0 {ramp} {vdd*bit3})

* Filter under test
Xfilter in vctrl ctrim0 ctrim1 ctrim2 ctrim3 vdd 0 loopfilter

* Ideal filter of the same code
R1_ideal in_ideal c1_ideal {10k*res_scale}
C1_ideal c1_ideal 0 {16p*ratio*cap_scale}
C2_ideal in_ideal 0 {0.32p*ratio*cap_scale}
R3_ideal in_ideal ideal {6k*res_scale}
C3_ideal ideal 0 {0.16p*ratio*cap_scale}

* Both filters held at the top of the window until the release
Bhold_in in 0 I={1m*(v(in) - top)*0.5*(1 - tanh((time - release)/5n))}
Bhold_c1 xfilter.c1top 0 I={1m*(v(xfilter.c1top) - top)*0.5*(1 - tanh((time - release)/5n))}
Bhold_out vctrl 0 I={1m*(v(vctrl) - top)*0.5*(1 - tanh((time - release)/5n))}
Bhold_in_ideal in_ideal 0 I={1m*(v(in_ideal) - top)*0.5*(1 - tanh((time - release)/5n))}
Bhold_c1_ideal c1_ideal 0 I={1m*(v(c1_ideal) - top)*0.5*(1 - tanh((time - release)/5n))}
Bhold_out_ideal ideal 0 I={1m*(v(ideal) - top)*0.5*(1 - tanh((time - release)/5n))}

* 10 uA down across the window, idle, back up, idle
* Each move carries the ideal filter's whole charge for the window.
Imove in 0 PWL(0 0 {down_start} 0 {down_start + edge} {amps} {down_end - edge} {amps} {down_end} 0
+ {up_start} 0 {up_start + edge} {-amps} {up_end - edge} {-amps} {up_end} 0)
Imove_ideal in_ideal 0 PWL(0 0 {down_start} 0 {down_start + edge} {amps} {down_end - edge} {amps} {down_end} 0
+ {up_start} 0 {up_start + edge} {-amps} {up_end - edge} {-amps} {up_end} 0)

.control
foreach code 0 8 15
  alterparam code=$code
  reset
  tran 1n $&stop 0 5n uic
  let error_mv = 1000*abs(v(vctrl) - v(ideal))
  let down_idle = down_end + idle
  let up_idle = up_end + idle
  meas tran down_mv MAX error_mv from=$&down_end to=$&down_idle
  meas tran up_mv MAX error_mv from=$&up_end to=$&up_idle
  meas tran ideal_low_v FIND v(ideal) AT=$&down_idle
  meas tran ideal_high_v FIND v(ideal) AT=$&up_idle
  echo droop code $code down_mv $&down_mv up_mv $&up_mv ideal_low_v $&ideal_low_v ideal_high_v $&ideal_high_v
end
.endc
.end
