* Oscillator noise: ring at band ${band}, vctrl ${vctrl} V, ${purpose}
${preamble}
Vss vss 0 0

* Supplies and bias, ramped from 0 V together
Vdd vdd 0 pwl(0 0 ${ramp} {vdd})
Vbuffer vbuf 0 pwl(0 0 ${ramp} {vdd})
Vband band 0 pwl(0 0 ${ramp} {vdd})
Vnring nring 0 pwl(0 0 ${ramp} ${nring})

* Control voltage through the filter's last section, preset as the loop leaves it
Vset vset 0 ${vctrl}
Rfilter vset vctrl {${filter_ohms}*res_scale}
Cfilter vctrl vss {${filter_farads}*cap_scale}
.ic v(vctrl)=${vctrl}

* Ring with its internal nodes brought out, and the vco bench's loads
Xvco vctrl ${band_pins} nring outp outn vdd vss ${inner_nodes} vco_open
Xclock outp outn clk_out vbuf vss outbuf
Cclock clk_out vss ${clock_load}
Xdivclock outp outn clk vbuf vss outbuf
Cdivider clk vss ${divider_load}

* Injected currents
${injection}

.options method=trap
.control
save ${saves}
tran 0.5p ${stop} 0 ${max_step} uic
set wr_singlescale
wrdata ${name}.txt ${saves}
let tend = time[length(time)-1]
print tend
rusage all
.endc
.end
