* Loop filter noise at vctrl, the pump side open
.include preamble.spice
.include filter_settings.spice

* Supply and trim bits
Vdd vdd 0 {vdd}
Vctrim0 ctrim0 0 {vdd*bit0}
Vctrim1 ctrim1 0 {vdd*bit1}
Vctrim2 ctrim2 0 {vdd*bit2}
Vctrim3 ctrim3 0 {vdd*bit3}

* Filter under test
Xfilter in vctrl ctrim0 ctrim1 ctrim2 ctrim3 vdd 0 loopfilter

* DC level
* A 1 MH inductor holds in at vctrl at DC and is open at every noise frequency
* (60 GOhm at 10 kHz against about 1 MOhm of filter), and it adds no noise.
Vlevel level 0 dc {vctrl} ac 1
Llevel level in 1meg

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* The summary count of 1 keeps each device's spectrum, so the two resistors'
* share can be read apart from the switches'.
noise v(vctrl) Vlevel dec 20 10k 100meg 1
setplot noise1
wrdata filter_noise.txt onoise_spectrum onoise_r.xfilter.r1 onoise_r.xfilter.r3
rusage all
echo filter_noise_done = 1
.endc
.end
