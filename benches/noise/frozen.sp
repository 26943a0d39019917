* Oscillator noise: the ring frozen at t = ${time} s, phase ${phase} of its cycle
${preamble}
Vss vss 0 0

* Supplies, bias and control voltage at their transient values
Vdd vdd 0 ${vdd_volts}
Vband band 0 ${vdd_volts}
Vnring nring 0 ${nring}
Vvctrl vctrl 0 ${vctrl}

* Ring, rail and load nodes held
${holds}

* The mirror nodes are held for the operating point only. A large inductor opens
* them for the noise analysis, so that the leg's noise reaches the rails through
* the header and footer as it does in the running ring.
${mirror_holds}

Xvco vctrl ${band_pins} nring outp outn vdd vss ${inner_nodes} vco_open

* Noise current into the held nodes, 1 V per A
${senses}

* .noise needs an input source, and this one drives nothing
Vinput input 0 0 ac 1
Rinput input 0 1

* KLU gives wrong .noise results, so the sparse solver is set even where a
* header asks for KLU.
.options sparse

.control
set wr_singlescale
op
print ${currents}
${analyses}
alter @${capacitance_source}[acmag]=1
ac lin 1 ${capacitance_hz} ${capacitance_hz}
let node_farads = -imag(i(${capacitance_source}))/(2*pi*${capacitance_hz})
print node_farads
rusage all
.endc
.end
