* Tri-state phase-frequency detector, two TSPC flops with a delayed AND reset and a hold input
.subckt pfd ref div hold up upb dn dnb vdd vss

* ref flop, arm node (high when ready for the next ref edge)
Nua_ref ua_top ref vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ rearms while ref is low, whole half period
Nua_rst ua rst ua_top vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ series with the clock device, no rearm in reset
Nua_clear ua rst vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ disarms within the reset pulse

* ref flop, evaluate node (low once triggered)
Nub_charge ub ref vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ precharge while ref is low
Nub_reset ub ua vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ lifts ub in reset so uh can fall
Nub_eval ub ua ub_stack vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ fast discharge on the ref edge
Nub_clock ub_stack ref vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ fast discharge on the ref edge

* ref flop, held output (uh is up before the buffers)
Nuh_set uh ub vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ sets the output on the clock edge
Nuh_eval uh ub uh_stack vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ clears while the clock is high and not triggered
Nuh_clock uh_stack ref vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ clears while the clock is high and not triggered
Nuh_reset uh rst vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ wins over uh_set until ub rises
Nuh_keep uh uhb vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ weak keeper for the idle state only, a full latch gave two operating points

* up outputs, two inverters for the true one, pass gate and inverter for the complement
Nuhb_up uhb uh vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ drives up stage and keeper
Nuhb_down uhb uh vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ drives up stage and keeper
Nut_n ut vdd uh vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ always-on pass gate, one inverter delay
Nut_p ut vss uh vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ always-on pass gate, one inverter delay
Nup_up up uhb vdd vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ steering gate plus wire
Nup_down up uhb vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ steering gate plus wire
Nupb_up upb ut vdd vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ steering gate plus wire
Nupb_down upb ut vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ steering gate plus wire

* div flop, arm node
Nda_div da_top div vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ same as ref flop
Nda_rst da rst da_top vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ same as ref flop
Nda_clear da rst vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ same as ref flop

* div flop, evaluate node
Ndb_charge db div vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ same as ref flop
Ndb_reset db da vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ same as ref flop
Ndb_eval db da db_stack vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ same as ref flop
Ndb_clock db_stack div vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ same as ref flop

* div flop, held output
Ndh_set dh db vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ same as ref flop
Ndh_eval dh db dh_stack vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ same as ref flop
Ndh_clock dh_stack div vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ same as ref flop
Ndh_reset dh rst vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ same as ref flop
Ndh_keep dh dhb vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ same as ref flop

* dn outputs
Ndhb_up dhb dh vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ same as up outputs
Ndhb_down dhb dh vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ same as up outputs
Ndt_n dt vdd dh vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ same as up outputs
Ndt_p dt vss dh vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ same as up outputs
Ndn_up dn dhb vdd vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ same as up outputs
Ndn_down dn dhb vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ same as up outputs
Ndnb_up dnb dt vdd vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ same as up outputs
Ndnb_down dnb dt vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ same as up outputs

* reset AND
Nrstn_uh rstn uh vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ fast NAND, the delay comes after it
Nrstn_dh rstn dh vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ fast NAND
Nrstn_uh_down rstn uh rstn_stack vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ fast NAND
Nrstn_dh_down rstn_stack dh vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ fast NAND
Nrd1_up rd1 rstn vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size, light load on rstn
Nrd1_down rd1 rstn vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size, light load on rstn

* reset delay
Nrd2_up rd2 rd1 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin sets the delay
Nrd2_down rd2 rd1 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2x Lmin sets the delay
Nrst_up rst rd2 vdd vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ drives six reset gates
Nrst_down rst rd2 rst_stack vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} $ drives six reset gates

* hold
* These follow every other transistor, so that the mismatch draws above keep
* their order. Hold adds only a footer under Nrst_down and a one-fin pull-up on
* rst, so the rising edge of rst, which sets the pulse width, sees little more load.
Nholdb_up holdb hold vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, 2x Lmin for less leakage
Nholdb_down holdb hold vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, 2x Lmin for less leakage
Nrst_foot rst_stack holdb vss vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(6),1)} $ twice Nrst_down, so the stack slows only the end of reset a little
Nrst_hold rst holdb vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ one fin for little drain load on rst, 2x Lmin for less leakage

* wire loads
Cw_ua_top ua_top vss {cwire}
Cw_ua ua vss {cwire}
Cw_ub ub vss {cwire}
Cw_ub_stack ub_stack vss {cwire}
Cw_uh uh vss {cwire}
Cw_uh_stack uh_stack vss {cwire}
Cw_uhb uhb vss {cwire}
Cw_ut ut vss {cwire}
Cw_da_top da_top vss {cwire}
Cw_da da vss {cwire}
Cw_db db vss {cwire}
Cw_db_stack db_stack vss {cwire}
Cw_dh dh vss {cwire}
Cw_dh_stack dh_stack vss {cwire}
Cw_dhb dhb vss {cwire}
Cw_dt dt vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_rstn rstn vss {cwire}
Cw_rstn_stack rstn_stack vss {cwire}
Cw_rd1 rd1 vss {cwire}
Cw_rd2 rd2 vss {cwire}
Cw_rst rst vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_rst_stack rst_stack vss {cwire}
.ends pfd
