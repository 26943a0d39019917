* Behavioural stand-ins with the ports of the transistor blocks

.subckt pfd_standin ref div hold up upb dn dnb vdd vss
Aref_in [ref div hold] [ref_d div_d hold_d] in_bridge
Aup_flop one ref_d zero reset_d up_d upb_d flop
Adn_flop one div_d zero reset_d dn_d dnb_d flop
Aboth [up_d dn_d] both_d and_gate
Areset [both_d hold_d] reset_d or_gate
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] out_bridge
Aone one high
Azero zero low
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* about 40 ps of reset delay, as in the transistor detector, the AND and OR together
.model and_gate d_and rise_delay=39p fall_delay=1p
.model or_gate d_or rise_delay=1p fall_delay=1p
.model flop d_dff clk_delay=10p set_delay=1p reset_delay=10p rise_delay=1p fall_delay=1p
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.model high d_pullup
.model low d_pulldown
.ends pfd_standin

* Pump current is 2.5 uA a code step, steered by up and dn.
.subckt chargepump_standin up upb dn dnb preset force icp0 icp1 icp2 icp3 icp4 nbias pbias vpre out vdd vss
Bcode code vss V={(v(icp0) > vdd/2) + 2*(v(icp1) > vdd/2) + 4*(v(icp2) > vdd/2)
+ + 8*(v(icp3) > vdd/2) + 16*(v(icp4) > vdd/2)}
Bpump vss out I={2.5u*v(code)*(v(up) - v(dn))/vdd*(v(preset) < vdd/2)}
Spreset out vpre preset vss preset_switch
.model preset_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12
.ends chargepump_standin

* Nominal filter with the trim taken as a parameter; the ctrim and vdd ports are not read.
.subckt loopfilter_standin in out ctrim0 ctrim1 ctrim2 ctrim3 vdd vss trim=6
.param scale={0.38 + 0.06*trim}
R1 in c1_top {10k*res_scale}
C1 c1_top vss {16p*scale*cap_scale}
C2 in vss {0.32p*scale*cap_scale}
R3 in out {6k*res_scale}
C3 out vss {0.16p*scale*cap_scale}
.ends loopfilter_standin

* Diodes of the bias interface at their currents, vpre from the select code
.subckt bias_standin vsel0 vsel1 vsel2 nbias pbias nring vpre vdd vss
Inbias vdd nbias {10u/res_scale}
Nnbias nbias nbias vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)}
Ipbias pbias vss {10u/res_scale}
Npbias pbias pbias vdd vdd pmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)}
Inring vdd nring 20u
Nnring nring nring vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)}
Bvpre vpre vss V={(v(vsel0) < vdd/2)*(v(vsel1) < vdd/2)*0.27 + (v(vsel0) > vdd/2)*(v(vsel1) < vdd/2)*0.32
+ + (v(vsel1) > vdd/2)*0.37}
.ends bias_standin
