* Current-steering charge pump, dummy node held at out, replica-matched up current
.subckt chargepump up upb dn dnb preset force icp0 icp1 icp2 icp3 icp4 nbias pbias vpre out vdd vss

* code complements
Nicpb0_up icpb0 icp0 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nicpb0_down icpb0 icp0 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nicpb1_up icpb1 icp1 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nicpb1_down icpb1 icp1 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nicpb2_up icpb2 icp2 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nicpb2_down icpb2 icp2 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nicpb3_up icpb3 icp3 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nicpb3_down icpb3 icp3 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nicpb4_up icpb4 icp4 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nicpb4_down icpb4 icp4 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size

* slice gates, sink side
Ngn0_pass gn0 icp0 nbias vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes nbias, no DC current
Ngn0_off gn0 icpb0 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngn1_pass gn1 icp1 nbias vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes nbias, no DC current
Ngn1_off gn1 icpb1 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngn2_pass gn2 icp2 nbias vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes nbias, no DC current
Ngn2_off gn2 icpb2 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngn3_pass gn3 icp3 nbias vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes nbias, no DC current
Ngn3_off gn3 icpb3 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngn4_pass gn4 icp4 nbias vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes nbias, no DC current
Ngn4_off gn4 icpb4 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off

* slice gates, source side
Ngp0_pass gp0 icp0 pctl vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes pctl, no DC current
Ngp0_off gp0 icp0 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngp1_pass gp1 icp1 pctl vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes pctl, no DC current
Ngp1_off gp1 icp1 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngp2_pass gp2 icp2 pctl vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes pctl, no DC current
Ngp2_off gp2 icp2 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngp3_pass gp3 icp3 pctl vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes pctl, no DC current
Ngp3_off gp3 icp3 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngp4_pass gp4 icp4 pctl vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes pctl, no DC current
Ngp4_off gp4 icp4 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off

* sink slices, 2.5 uA a fin
Nsink0 xn gn0 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2.5 uA, mirror of the nbias diode
Nsink1 xn gn1 vss vss nmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ 5 uA, mirror of the nbias diode
Nsink2 xn gn2 vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ 10 uA, mirror of the nbias diode
Nsink3 xn gn3 vss vss nmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 20 uA, mirror of the nbias diode
Nsink4 xn gn4 vss vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 40 uA, mirror of the nbias diode

* source slices, 2.5 uA a fin
Nsource0 xp gp0 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2.5 uA at pctl
Nsource1 xp gp1 vdd vdd pmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ 5 uA at pctl
Nsource2 xp gp2 vdd vdd pmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ 10 uA at pctl
Nsource3 xp gp3 vdd vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 20 uA at pctl
Nsource4 xp gp4 vdd vdd pmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 40 uA at pctl

* steering
Nsteer_dn out dn xn vss nmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ Lmin slvt, still on with out at 0.45 V
Nsteer_dnb dummy dnb xn vss nmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ twin of the out switch
Nsteer_up out upb xp vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ Lmin slvt, still on with out at 0.2 V
Nsteer_upb dummy up xp vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ twin of the out switch

* replica of slice 4, switches always on
* The matching amplifier moves pctl until the replica node sits at out, so the up
* current follows the down current over the whole output range.
Nrep_sink rep_n nbias vss vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ copy of slice 4, its mismatch adds to the up current
Nrep_dn replica vdd rep_n vss nmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ copy of a steering switch
Nrep_up replica vss rep_p vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ copy of a steering switch
Nrep_source rep_p pctl vdd vdd pmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ copy of slice 4

* matching amplifier, replica against out
Nmatch_tail_n match_tn nbias vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2.5 uA from nbias
Nmatch_in_n_plus match_dp replica match_tn vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt weak inversion, works for inputs above 0.3 V
Nmatch_in_n_minus match_dm out match_tn vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ matched to the plus device
Nmatch_tail_p match_tp pbias vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2.5 uA from pbias
Nmatch_in_p_plus match_ep replica match_tp vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt weak inversion, works for inputs below 0.35 V
Nmatch_in_p_minus match_em out match_tp vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ matched to the plus device
Nmatch_load_dp match_dp match_dp vdd vdd pmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ slvt keeps the n pair saturated
Nmatch_load_dm match_dm match_dm vdd vdd pmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ matched to load_dp
Nmatch_load_ep match_ep match_ep vss vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ slvt keeps the p pair saturated
Nmatch_load_em match_em match_em vss vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ matched to load_ep
Nmatch_fold_n match_dp match_em vss vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ adds the p pair current to dp
Nmatch_fold_p match_ep match_dm vdd vdd pmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ adds the n pair current to ep
Nmatch_out_p pctl match_dp vdd vdd pmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ mirror x1
Nmatch_out_n pctl match_ep vss vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ mirror x1

Cpctl pctl vdd {2p*cap_scale} $ dominant pole of the matching loop

* dummy node buffer, out against dummy
Nbuffer_tail_n buffer_tn nbias vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ 10 uA from nbias
Nbuffer_in_n_plus buffer_dp out buffer_tn vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ slvt weak inversion, works for inputs above 0.3 V
Nbuffer_in_n_minus buffer_dm dummy buffer_tn vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ matched to the plus device
Nbuffer_tail_p buffer_tp pbias vdd vdd pmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ 10 uA from pbias
Nbuffer_in_p_plus buffer_ep out buffer_tp vdd pmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ slvt weak inversion, works for inputs below 0.35 V
Nbuffer_in_p_minus buffer_em dummy buffer_tp vdd pmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ matched to the plus device
Nbuffer_load_dp buffer_dp buffer_dp vdd vdd pmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ slvt keeps the n pair saturated
Nbuffer_load_dm buffer_dm buffer_dm vdd vdd pmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ matched to load_dp
Nbuffer_load_ep buffer_ep buffer_ep vss vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ slvt keeps the p pair saturated
Nbuffer_load_em buffer_em buffer_em vss vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ matched to load_ep
Nbuffer_fold_n buffer_dp buffer_em vss vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ adds the p pair current to dp
Nbuffer_fold_p buffer_ep buffer_dm vdd vdd pmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ adds the n pair current to ep
Nbuffer_out_p dummy buffer_dp vdd vdd pmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ mirror x4
Nbuffer_out_n dummy buffer_ep vss vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ mirror x4

Cdummy dummy vss {100f*cap_scale} $ buffer compensation, also takes the switching steps

* preset
Npresetb_up presetb preset vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Npresetb_down presetb preset vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Npreset_n out preset vpre vss nmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2 to 5 kOhm with the p device, small beside R1
Npreset_p out presetb vpre vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ rvt 2x Lmin for low off leakage

* wire loads
Cw_icpb0 icpb0 vss {cwire}
Cw_icpb1 icpb1 vss {cwire}
Cw_icpb2 icpb2 vss {cwire}
Cw_icpb3 icpb3 vss {cwire}
Cw_icpb4 icpb4 vss {cwire}
Cw_gn0 gn0 vss {cwire}
Cw_gn1 gn1 vss {cwire}
Cw_gn2 gn2 vss {cwire}
Cw_gn3 gn3 vss {cwire}
Cw_gn4 gn4 vss {cwire}
Cw_gp0 gp0 vss {cwire}
Cw_gp1 gp1 vss {cwire}
Cw_gp2 gp2 vss {cwire}
Cw_gp3 gp3 vss {cwire}
Cw_gp4 gp4 vss {cwire}
Cw_xn xn vss {cwire}
Cw_xp xp vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_replica replica vss {cwire}
Cw_rep_n rep_n vss {cwire}
Cw_rep_p rep_p vss {cwire}
Cw_pctl pctl vss {cwire}
Cw_match_tn match_tn vss {cwire}
Cw_match_tp match_tp vss {cwire}
Cw_match_dp match_dp vss {cwire}
Cw_match_dm match_dm vss {cwire}
Cw_match_ep match_ep vss {cwire}
Cw_match_em match_em vss {cwire}
Cw_buffer_tn buffer_tn vss {cwire}
Cw_buffer_tp buffer_tp vss {cwire}
Cw_buffer_dp buffer_dp vss {cwire}
Cw_buffer_dm buffer_dm vss {cwire}
Cw_buffer_ep buffer_ep vss {cwire}
Cw_buffer_em buffer_em vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_out out vss {cwire}
.ends chargepump
