* Feedback divider, ratio 16 + p from four 2/3 cells
.subckt divider clk p0 p1 p2 p3 out vdd vss

* cell chain, fastest first
Xcell0 clk mod1 p0 mod0 clk1 vdd vss div23_tspc
Xcell1 clk1 mod2 p1 mod1 clk2 vdd vss div23
Xcell2 clk2 mod3 p2 mod2 clk3 vdd vss div23
Xcell3 clk3 vdd p3 mod3 clk4 vdd vss div23

* p sampling
* Each cell reads its p bit in its end-of-cycle slave, cell 3 first and cell 0 last, from about
* 8 input periods after the out rising edge (1.5 ns at 5 GHz) to about 3 periods before the next.
* So p written up to 0.5 ns after out sets the ratio of the cycle that this edge starts. A modout
* would make a poor out because cells 0 and 1 read p right around the modout edges.

* output buffer from the last clkout
Noutb_up outb clk4 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ small load on clk4
Noutb_down outb clk4 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ small load on clk4
Nout_up out outb vdd vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ sharp edge into the detector flop
Nout_down out outb vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ sharp edge into the detector flop

* wire loads
Cw_outb outb vss {cwire}
Cw_out out vss {cwire}
.ends divider
