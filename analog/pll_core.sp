* Analog top of the synthesizer: detector, pump, filter, oscillator, buffers, divider and bias
* The divider has its own supply pin so that a deck can bring it up after the operating point.
.subckt pll_core ref p0 p1 p2 p3 band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4
+ ctrim0 ctrim1 ctrim2 ctrim3 vsel0 vsel1 vsel2 preset force pfd_hold div clk_out vdd vdd_div vss

Xpfd ref div pfd_hold up upb dn dnb vdd vss pfd
Xpump up upb dn dnb preset force icp0 icp1 icp2 icp3 icp4 nbias pbias vpre cpout vdd vss chargepump
Xfilter cpout vctrl ctrim0 ctrim1 ctrim2 ctrim3 vdd vss loopfilter
Xvco vctrl band0 band1 band2 band3 nring outp outn vdd vss vco

* two equal buffers on the ring, one for clk_out (20 fF outside) and one for the divider
Xbuffer_out outp outn clk_out vdd vss outbuf
Xbuffer_div outp outn divclk vdd vss outbuf
Xdivider divclk p0 p1 p2 p3 div vdd_div vss divider

Xbias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd vss bias
.ends pll_core
