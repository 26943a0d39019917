* Static 2/3 cell for the half-rate and slower stages of the divider chain
.subckt div23 clkin modin p modout clkout vdd vss

* local inverted clock
Nclockb_up clockb clkin vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ Lmin, times every latch of the cell
Nclockb_down clockb clkin vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ Lmin, times every latch of the cell

* prescaler master, NOR(clkout, swallow) while clkin is low
Npre_master_up_out pre_master_up1 clkout vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Npre_master_up_swallow pre_master_up2 swallow pre_master_up1 vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Npre_master_up_clock pre_master clkin pre_master_up2 vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Npre_master_down_clock pre_master clockb pre_master_down vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Npre_master_down_out pre_master_down clkout vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Npre_master_down_swallow pre_master_down swallow vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Npre_master_inv_up pre_master_inv pre_master vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, feeds only the keeper
Npre_master_inv_down pre_master_inv pre_master vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, feeds only the keeper
Npre_master_keep_up pre_master_keep_up pre_master_inv vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Npre_master_keep_up_clock pre_master clockb pre_master_keep_up vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Npre_master_keep_down_clock pre_master clkin pre_master_keep_down vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Npre_master_keep_down pre_master_keep_down pre_master_inv vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed

* prescaler slave while clkin is high
Npre_slave_up pre_slave_up pre_master vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ Lmin, on the clkout ripple path
Npre_slave_up_clock pre_slave clockb pre_slave_up vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ Lmin, on the clkout ripple path
Npre_slave_down_clock pre_slave clkin pre_slave_down vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ Lmin, on the clkout ripple path
Npre_slave_down pre_slave_down pre_master vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ Lmin, on the clkout ripple path
Nclkout_up clkout pre_slave vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ Lmin, on the clkout ripple path, one small load
Nclkout_down clkout pre_slave vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ Lmin, on the clkout ripple path, one small load
Npre_slave_keep_up pre_slave_keep_up clkout vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Npre_slave_keep_up_clock pre_slave clkin pre_slave_keep_up vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Npre_slave_keep_down_clock pre_slave clockb pre_slave_keep_down vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Npre_slave_keep_down pre_slave_keep_down clkout vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed

* end-of-cycle master, NAND(modin, clkout) while clkin is low
Neoc_master_up_clock eoc_master_up clkin vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Neoc_master_up_modin eoc_master modin eoc_master_up vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Neoc_master_up_out eoc_master clkout eoc_master_up vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Neoc_master_down_clock eoc_master clockb eoc_master_down1 vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Neoc_master_down_modin eoc_master_down1 modin eoc_master_down2 vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Neoc_master_down_out eoc_master_down2 clkout vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Nmodout_up modout eoc_master vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack, one small load
Nmodout_down modout eoc_master vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack, one small load
Neoc_master_keep_up eoc_master_keep_up modout vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Neoc_master_keep_up_clock eoc_master clockb eoc_master_keep_up vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Neoc_master_keep_down_clock eoc_master clkin eoc_master_keep_down vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Neoc_master_keep_down eoc_master_keep_down modout vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed

* end-of-cycle slave, NAND(modout, p) while clkin is high
Nswallowb_up_clock swallowb_up clockb vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Nswallowb_up_modout swallowb modout swallowb_up vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Nswallowb_up_p swallowb p swallowb_up vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Nswallowb_down_clock swallowb clkin swallowb_down1 vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Nswallowb_down_modout swallowb_down1 modout swallowb_down2 vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Nswallowb_down_p swallowb_down2 p vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Nswallow_up swallow swallowb vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Nswallow_down swallow swallowb vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin, half rate leaves slack
Nswallowb_keep_up swallowb_keep_up swallow vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Nswallowb_keep_up_clock swallowb clkin swallowb_keep_up vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Nswallowb_keep_down_clock swallowb clockb swallowb_keep_down vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed
Nswallowb_keep_down swallowb_keep_down swallow vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin keeper, on only while closed

* wire loads
Cw_clockb clockb vss {cwire}
Cw_pre_master_up1 pre_master_up1 vss {cwire}
Cw_clkout clkout vss {cwire}
Cw_pre_master_up2 pre_master_up2 vss {cwire}
Cw_swallow swallow vss {cwire}
Cw_pre_master pre_master vss {cwire}
Cw_pre_master_down pre_master_down vss {cwire}
Cw_pre_master_inv pre_master_inv vss {cwire}
Cw_pre_master_keep_up pre_master_keep_up vss {cwire}
Cw_pre_master_keep_down pre_master_keep_down vss {cwire}
Cw_pre_slave_up pre_slave_up vss {cwire}
Cw_pre_slave pre_slave vss {cwire}
Cw_pre_slave_down pre_slave_down vss {cwire}
Cw_pre_slave_keep_up pre_slave_keep_up vss {cwire}
Cw_pre_slave_keep_down pre_slave_keep_down vss {cwire}
Cw_eoc_master_up eoc_master_up vss {cwire}
Cw_eoc_master eoc_master vss {cwire}
Cw_eoc_master_down1 eoc_master_down1 vss {cwire}
Cw_eoc_master_down2 eoc_master_down2 vss {cwire}
Cw_modout modout vss {cwire}
Cw_eoc_master_keep_up eoc_master_keep_up vss {cwire}
Cw_eoc_master_keep_down eoc_master_keep_down vss {cwire}
Cw_swallowb_up swallowb_up vss {cwire}
Cw_swallowb swallowb vss {cwire}
Cw_swallowb_down1 swallowb_down1 vss {cwire}
Cw_swallowb_down2 swallowb_down2 vss {cwire}
Cw_swallowb_keep_up swallowb_keep_up vss {cwire}
Cw_swallowb_keep_down swallowb_keep_down vss {cwire}
.ends div23
