* First 2/3 cell of the divider chain, TSPC flops at the full oscillator rate
.subckt div23_tspc clkin modin p modout clkout vdd vss

* prescaler flop, first stage NAND(clkoutb, swallowb)
Npre_x_clock pre_x_top clkin vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ Lmin, pulls pre_x up within half a cycle at 7.5 GHz
Npre_x_up_clkoutb pre_x clkoutb pre_x_top vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ matches clock device in series
Npre_x_up_swallow pre_x swallowb pre_x_top vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ matches clock device in series
Npre_x_down_clkoutb pre_x clkoutb pre_x_stack vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ two in series, discharges in the high phase
Npre_x_down_swallow pre_x_stack swallowb vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ two in series

* prescaler flop, precharged stage
Npre_y_charge pre_y clkin vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ precharge in half a cycle
Npre_y_eval pre_y pre_x pre_y_stack vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ fast evaluate, ends the clkoutb glitch early
Npre_y_clock pre_y_stack clkin vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ fast evaluate

* prescaler flop, output latch
* When a swallow holds clkoutb high, this stage pulls it down briefly until pre_y falls.
* The pull-down has one fin and the evaluate pair three, which keeps the dip above 0.75 vdd.
Nclkoutb_up clkoutb pre_y vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ drives clkout inverter and first stage
Nclkoutb_down clkoutb pre_y clkoutb_stack vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ kept weak against the hold glitch
Nclkoutb_clock clkoutb_stack clkin vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ clock at the bottom, no charge sharing into clkoutb

* cell output
Nclkout_up clkout clkoutb vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ drives the next cell and the end-of-cycle stage
Nclkout_down clkout clkoutb vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ symmetric edges

* end-of-cycle flop, first stage NAND(modin, clkout)
Neoc_x_clock eoc_x_top clkin vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ a whole cycle of slack, minimum size
Neoc_x_up_modin eoc_x modin eoc_x_top vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Neoc_x_up_clkout eoc_x clkout eoc_x_top vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Neoc_x_down_modin eoc_x modin eoc_x_stack vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Neoc_x_down_clkout eoc_x_stack clkout vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size

* end-of-cycle flop, precharged stage
Neoc_y_charge eoc_y clkin vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Neoc_y_eval eoc_y eoc_x eoc_y_stack vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ evaluates before clkout moves eoc_x
Neoc_y_clock eoc_y_stack clkin vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ evaluates before clkout moves eoc_x

* end-of-cycle flop, output latch NAND(eoc_y, p)
Nswallowb_up_y swallowb eoc_y vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ a whole cycle of slack
Nswallowb_up_p swallowb p vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Nswallowb_down_y swallowb eoc_y swallowb_stack vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Nswallowb_down_p swallowb_stack p swallowb_bottom vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Nswallowb_clock swallowb_bottom clkin vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size

* modout, unused by the chain at the first cell
Nmodout_up modout eoc_x vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum load on eoc_x
Nmodout_down modout eoc_x vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum load on eoc_x

* wire loads
Cw_pre_x_top pre_x_top vss {cwire}
Cw_pre_x pre_x vss {cwire}
Cw_pre_x_stack pre_x_stack vss {cwire}
Cw_pre_y pre_y vss {cwire}
Cw_pre_y_stack pre_y_stack vss {cwire}
Cw_clkoutb clkoutb vss {cwire}
Cw_clkoutb_stack clkoutb_stack vss {cwire}
Cw_clkout clkout vss {cwire}
Cw_eoc_x_top eoc_x_top vss {cwire}
Cw_eoc_x eoc_x vss {cwire}
Cw_eoc_x_stack eoc_x_stack vss {cwire}
Cw_eoc_y eoc_y vss {cwire}
Cw_eoc_y_stack eoc_y_stack vss {cwire}
Cw_swallowb swallowb vss {cwire}
Cw_swallowb_stack swallowb_stack vss {cwire}
Cw_swallowb_bottom swallowb_bottom vss {cwire}
Cw_modout modout vss {cwire}
.ends div23_tspc
