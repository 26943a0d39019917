* Fitted oscillator and divider by 16 + p for the settling run
* The phase is an integral in oscillator cycles. sigma holds the phase of the edge that
* starts a cycle and mu the phase of the next one, sigma + 16 + p, so the count is exact.
* Each state is a 1 pF node fed by a current, so rates come out in 1/s.
.subckt oscillator_divider vctrl p0 p1 p2 p3 div vdd vss
+ f0=4.6e9 v0=0.325 k1=1.6e9 k2=0 k3=0 lead=0 high=9 width=0.01 start=0

* phase, held until start while the bias block powers up
Bphase vss phase I={1p*(f0 + k1*(v(vctrl)-v0) + k2*(v(vctrl)-v0)**2 + k3*(v(vctrl)-v0)**3)
+ *0.5*(1 + tanh((time - start)/20p))}
Cphase phase vss 1p

* ratio of the running cycle
Bratio ratio vss V={16 + 0.5*(1 + tanh((v(p0) - v(vdd)/2)/0.02)) + (1 + tanh((v(p1) - v(vdd)/2)/0.02))
+ + 2*(1 + tanh((v(p2) - v(vdd)/2)/0.02)) + 4*(1 + tanh((v(p3) - v(vdd)/2)/0.02))}

* output latch, set at the threshold while armed, cleared high cycles later
Barmed armed vss V={0.5*(1 + tanh((0.5 - (v(mu) - v(sigma)))/width))}
Bset set vss V={v(armed)*0.5*(1 + tanh((v(phase) - v(sigma) - lead)/width))}
Bclear clear vss V={0.5*(1 + tanh((v(phase) - v(sigma) - lead - high)/width))}
Bout vss out I={1p/2p*((1 - v(clear))*(v(set) + (1 - v(set))*0.5*(1 + tanh((v(out) - 0.5)/0.02))) - v(out))}
Cout out vss 1p

* next threshold follows sigma + ratio while the output is firmly high
Bmu vss mu I={1p/10p*0.5*(1 + tanh((v(out) - 0.7)/0.02))*(v(sigma) + v(ratio) - v(mu))}
Cmu mu vss 1p

* sigma takes it over once the output is firmly low
Bsigma vss sigma I={1p/10p*0.5*(1 + tanh((0.3 - v(out))/0.02))*(v(mu) - v(sigma))}
Csigma sigma vss 1p

Bdiv div vss V={v(vdd)*v(out)}

* Times to the next fine-step windows, for the deck's step control
* distance covers each rising edge from 0.15 cycles before it to 0.55 after,
* which takes in the detector's reset. late covers the falling edge from 0.15
* cycles before it to 0.35 after, and the modulator's new p reaching the
* divider through its kit inverters, 0.6 to 1.2 cycles after the rising edge.
* sigma moves on within picoseconds of the falling edge, so the time after it
* is counted by its own node (since, in cycles, held near 10 while idle),
* which the high output holds at zero.
Bedge edge vss V={v(phase) - v(sigma) - lead}
Bsince vss since I={1p*(f0*(1 - v(out))*0.5*(1 + tanh(10 - v(since))) - v(out)*v(since)/5p)}
Csince since vss 1p
Bdistance distance vss V={max(max(-0.15 - v(edge), v(edge) - 0.55), 0)/f0}
Blate late vss V={min(max(max(0.6 - v(edge), v(edge) - 1.2), 0),
+ v(out)*max(max(high - 0.15 - v(edge), v(edge) - high - 0.35), 0)
+ + (1 - v(out))*max(v(since) - 0.35, 0))/f0}
.ends oscillator_divider
