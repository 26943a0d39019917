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
Ngn0_pass gn0 icp0 sink_bias vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes nbias, no DC current
Ngn0_off gn0 icpb0 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngn1_pass gn1 icp1 sink_bias vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes nbias, no DC current
Ngn1_off gn1 icpb1 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngn2_pass gn2 icp2 sink_bias vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes nbias, no DC current
Ngn2_off gn2 icpb2 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngn3_pass gn3 icp3 sink_bias vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes nbias, no DC current
Ngn3_off gn3 icpb3 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds a disabled slice off
Ngn4_pass gn4 icp4 sink_bias vss nmos_lvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ passes nbias, no DC current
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

* sink slices
* Each slice is a four-high stack of lvt devices over a resistor that drops
* 80 mV. The stack and the resistor bring the current's mismatch to about 1%
* at code 4, and lvt keeps nbias low enough for the PMOS copy in the bias block.
Nsink0_1 xn gn0 sink0_1 vss nmos_lvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2.5 uA
Nsink0_2 sink0_1 gn0 sink0_2 vss nmos_lvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)}
Nsink0_3 sink0_2 gn0 sink0_3 vss nmos_lvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)}
Nsink0_4 sink0_3 gn0 sink0_foot vss nmos_lvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)}
Rsink0 sink0_foot vss {32k*res_scale}
Nsink1_1 xn gn1 sink1_1 vss nmos_lvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 5 uA
Nsink1_2 sink1_1 gn1 sink1_2 vss nmos_lvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)}
Nsink1_3 sink1_2 gn1 sink1_3 vss nmos_lvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)}
Nsink1_4 sink1_3 gn1 sink1_foot vss nmos_lvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)}
Rsink1 sink1_foot vss {16k*res_scale}
Nsink2_1 xn gn2 sink2_1 vss nmos_lvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ 10 uA
Nsink2_2 sink2_1 gn2 sink2_2 vss nmos_lvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)}
Nsink2_3 sink2_2 gn2 sink2_3 vss nmos_lvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)}
Nsink2_4 sink2_3 gn2 sink2_foot vss nmos_lvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)}
Rsink2 sink2_foot vss {8k*res_scale}
Nsink3_1 xn gn3 sink3_1 vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)} $ 20 uA
Nsink3_2 sink3_1 gn3 sink3_2 vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)}
Nsink3_3 sink3_2 gn3 sink3_3 vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)}
Nsink3_4 sink3_3 gn3 sink3_foot vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)}
Rsink3 sink3_foot vss {4k*res_scale}
Nsink4_1 xn gn4 sink4_1 vss nmos_lvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ 40 uA
Nsink4_2 sink4_1 gn4 sink4_2 vss nmos_lvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}
Nsink4_3 sink4_2 gn4 sink4_3 vss nmos_lvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}
Nsink4_4 sink4_3 gn4 sink4_foot vss nmos_lvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}
Rsink4 sink4_foot vss {2k*res_scale}

* source slices
Rsource0 vdd source0_foot {32k*res_scale}
Nsource0_1 xp gp0 source0_1 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2.5 uA at pctl
Nsource0_2 source0_1 gp0 source0_2 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)}
Nsource0_3 source0_2 gp0 source0_3 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)}
Nsource0_4 source0_3 gp0 source0_foot vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)}
Rsource1 vdd source1_foot {16k*res_scale}
Nsource1_1 xp gp1 source1_1 vdd pmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 5 uA at pctl
Nsource1_2 source1_1 gp1 source1_2 vdd pmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)}
Nsource1_3 source1_2 gp1 source1_3 vdd pmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)}
Nsource1_4 source1_3 gp1 source1_foot vdd pmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)}
Rsource2 vdd source2_foot {8k*res_scale}
Nsource2_1 xp gp2 source2_1 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ 10 uA at pctl
Nsource2_2 source2_1 gp2 source2_2 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)}
Nsource2_3 source2_2 gp2 source2_3 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)}
Nsource2_4 source2_3 gp2 source2_foot vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)}
Rsource3 vdd source3_foot {4k*res_scale}
Nsource3_1 xp gp3 source3_1 vdd pmos_rvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)} $ 20 uA at pctl
Nsource3_2 source3_1 gp3 source3_2 vdd pmos_rvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)}
Nsource3_3 source3_2 gp3 source3_3 vdd pmos_rvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)}
Nsource3_4 source3_3 gp3 source3_foot vdd pmos_rvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)}
Rsource4 vdd source4_foot {2k*res_scale}
Nsource4_1 xp gp4 source4_1 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ 40 uA at pctl
Nsource4_2 source4_1 gp4 source4_2 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}
Nsource4_3 source4_2 gp4 source4_3 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}
Nsource4_4 source4_3 gp4 source4_foot vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}

* steering
Nsteer_dn out dn xn vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ Lmin slvt, still on with out at 0.45 V
Nsteer_dnb dummy dnb xn vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ twin of the out switch
Nsteer_up out upb xp vdd pmos_slvt nfin=24 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} $ Lmin slvt, still on with out at 0.2 V
Nsteer_upb dummy up xp_dummy vdd pmos_slvt nfin=24 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} $ twin of the out switch

* forced up current
* force closes a second out switch and opens the dummy path, so the whole source
* current reaches out whatever up does. The sink slices are held off under force
* (sink slice bias, below).
Nforceb_up forceb force vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nforceb_down forceb force vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Nforce_on out forceb xp vdd pmos_slvt nfin=24 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} $ in parallel with steer_up
Nforce_block xp_dummy force xp vdd pmos_slvt nfin=48 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(48),1)} $ twice steer_upb, so the dummy path drops little more than the out path

* replica of slice 4, switches always on
* The matching amplifier moves pctl until the replica node sits at out, so the up
* current follows the down current over the whole output range.
Nrep_sink_1 rep_n nbias rep_sink_1 vss nmos_lvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ copy of slice 4, its mismatch adds to the up current
Nrep_sink_2 rep_sink_1 nbias rep_sink_2 vss nmos_lvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}
Nrep_sink_3 rep_sink_2 nbias rep_sink_3 vss nmos_lvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}
Nrep_sink_4 rep_sink_3 nbias rep_sink_foot vss nmos_lvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}
Rrep_sink rep_sink_foot vss {2k*res_scale}
Nrep_dn replica vdd rep_n vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ copy of a steering switch
Nrep_up replica vss rep_p vdd pmos_slvt nfin=24 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} $ copy of a steering switch
Rrep_source vdd rep_source_foot {2k*res_scale}
Nrep_source_1 rep_p pctl rep_source_1 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ copy of slice 4
Nrep_source_2 rep_source_1 pctl rep_source_2 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}
Nrep_source_3 rep_source_2 pctl rep_source_3 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}
Nrep_source_4 rep_source_3 pctl rep_source_foot vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)}

* matching amplifier, replica against out
Nmatch_tail_n_1 match_tn nbias match_tail_n_1 vss nmos_lvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2.5 uA, one sink slice
Nmatch_tail_n_2 match_tail_n_1 nbias match_tail_n_2 vss nmos_lvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)}
Nmatch_tail_n_3 match_tail_n_2 nbias match_tail_n_3 vss nmos_lvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)}
Nmatch_tail_n_4 match_tail_n_3 nbias match_tail_n_foot vss nmos_lvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)}
Rmatch_tail_n match_tail_n_foot vss {32k*res_scale}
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
* Tails of 20 uA and a x6 output mirror give 120 uA from one pair alone, so
* the buffer still carries code 31 (77.5 uA) where only one pair conducts.
Nbuffer_tail_n_1 buffer_tn nbias buffer_tail_n_1 vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)} $ 20 uA, eight sink slices
Nbuffer_tail_n_2 buffer_tail_n_1 nbias buffer_tail_n_2 vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)}
Nbuffer_tail_n_3 buffer_tail_n_2 nbias buffer_tail_n_3 vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)}
Nbuffer_tail_n_4 buffer_tail_n_3 nbias buffer_tail_n_foot vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)}
Rbuffer_tail_n buffer_tail_n_foot vss {4k*res_scale}
Nbuffer_in_n_plus buffer_dp out buffer_tn vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ slvt weak inversion, works for inputs above 0.3 V
Nbuffer_in_n_minus buffer_dm dummy buffer_tn vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ matched to the plus device
Nbuffer_tail_p buffer_tp pbias vdd vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 20 uA from pbias
Nbuffer_in_p_plus buffer_ep out buffer_tp vdd pmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ slvt weak inversion, works for inputs below 0.35 V
Nbuffer_in_p_minus buffer_em dummy buffer_tp vdd pmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ matched to the plus device
Nbuffer_load_dp buffer_dp buffer_dp vdd vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt keeps the n pair saturated
Nbuffer_load_dm buffer_dm buffer_dm vdd vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ matched to load_dp
Nbuffer_load_ep buffer_ep buffer_ep vss vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt keeps the p pair saturated
Nbuffer_load_em buffer_em buffer_em vss vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ matched to load_ep
Nbuffer_fold_n buffer_dp buffer_em vss vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ adds the p pair current to dp
Nbuffer_fold_p buffer_ep buffer_dm vdd vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ adds the n pair current to ep
Nbuffer_out_p dummy buffer_dp vdd vdd pmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} $ mirror x6
Nbuffer_out_n dummy buffer_ep vss vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} $ mirror x6

Cdummy dummy vss {200f*cap_scale} $ buffer compensation, also takes the switching steps

* preset
Npresetb_up presetb preset vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Npresetb_down presetb preset vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Npreset_n out preset vpre vss nmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2 to 5 kOhm with the p device, small beside R1
Npreset_p out presetb vpre vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ rvt 2x Lmin for low off leakage

* sink slice bias, cut under force
* The sink switch follows dn even while force holds the up current on out, so
* under force the sink slice gates get 0 V instead of nbias and a dn pulse only
* joins out to an idle xn. Neither device carries DC current. They come after
* every other device so that the mismatch draws above keep their order.
Nsink_bias_pass sink_bias forceb nbias vss nmos_lvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 16 fins, so the slice gates settle after a code change as fast as on nbias itself
Nsink_bias_off sink_bias force vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ holds the slice gates at 0 V under force

* wire loads
Cw_icpb0 icpb0 vss {cwire}
Cw_icpb1 icpb1 vss {cwire}
Cw_icpb2 icpb2 vss {cwire}
Cw_icpb3 icpb3 vss {cwire}
Cw_icpb4 icpb4 vss {cwire}
Cw_sink_bias sink_bias vss {cwire}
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
Cw_sink0_1 sink0_1 vss {cwire}
Cw_sink0_2 sink0_2 vss {cwire}
Cw_sink0_3 sink0_3 vss {cwire}
Cw_sink0_foot sink0_foot vss {cwire}
Cw_sink1_1 sink1_1 vss {cwire}
Cw_sink1_2 sink1_2 vss {cwire}
Cw_sink1_3 sink1_3 vss {cwire}
Cw_sink1_foot sink1_foot vss {cwire}
Cw_sink2_1 sink2_1 vss {cwire}
Cw_sink2_2 sink2_2 vss {cwire}
Cw_sink2_3 sink2_3 vss {cwire}
Cw_sink2_foot sink2_foot vss {cwire}
Cw_sink3_1 sink3_1 vss {cwire}
Cw_sink3_2 sink3_2 vss {cwire}
Cw_sink3_3 sink3_3 vss {cwire}
Cw_sink3_foot sink3_foot vss {cwire}
Cw_sink4_1 sink4_1 vss {cwire}
Cw_sink4_2 sink4_2 vss {cwire}
Cw_sink4_3 sink4_3 vss {cwire}
Cw_sink4_foot sink4_foot vss {cwire}
Cw_source0_1 source0_1 vss {cwire}
Cw_source0_2 source0_2 vss {cwire}
Cw_source0_3 source0_3 vss {cwire}
Cw_source0_foot source0_foot vss {cwire}
Cw_source1_1 source1_1 vss {cwire}
Cw_source1_2 source1_2 vss {cwire}
Cw_source1_3 source1_3 vss {cwire}
Cw_source1_foot source1_foot vss {cwire}
Cw_source2_1 source2_1 vss {cwire}
Cw_source2_2 source2_2 vss {cwire}
Cw_source2_3 source2_3 vss {cwire}
Cw_source2_foot source2_foot vss {cwire}
Cw_source3_1 source3_1 vss {cwire}
Cw_source3_2 source3_2 vss {cwire}
Cw_source3_3 source3_3 vss {cwire}
Cw_source3_foot source3_foot vss {cwire}
Cw_source4_1 source4_1 vss {cwire}
Cw_source4_2 source4_2 vss {cwire}
Cw_source4_3 source4_3 vss {cwire}
Cw_source4_foot source4_foot vss {cwire}
Cw_xn xn vss {cwire}
Cw_xp xp vss {cwire}
Cw_xp_dummy xp_dummy vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_forceb forceb vss {cwire}
Cw_rep_sink_1 rep_sink_1 vss {cwire}
Cw_rep_sink_2 rep_sink_2 vss {cwire}
Cw_rep_sink_3 rep_sink_3 vss {cwire}
Cw_rep_source_1 rep_source_1 vss {cwire}
Cw_rep_source_2 rep_source_2 vss {cwire}
Cw_rep_source_3 rep_source_3 vss {cwire}
Cw_replica replica vss {cwire}
Cw_rep_n rep_n vss {cwire}
Cw_rep_p rep_p vss {cwire}
Cw_rep_sink_foot rep_sink_foot vss {cwire}
Cw_rep_source_foot rep_source_foot vss {cwire}
Cw_match_tail_n_1 match_tail_n_1 vss {cwire}
Cw_match_tail_n_2 match_tail_n_2 vss {cwire}
Cw_match_tail_n_3 match_tail_n_3 vss {cwire}
Cw_match_tail_n_foot match_tail_n_foot vss {cwire}
Cw_pctl pctl vss {cwire}
Cw_match_tn match_tn vss {cwire}
Cw_match_tp match_tp vss {cwire}
Cw_match_dp match_dp vss {cwire}
Cw_match_dm match_dm vss {cwire}
Cw_match_ep match_ep vss {cwire}
Cw_match_em match_em vss {cwire}
Cw_buffer_tail_n_1 buffer_tail_n_1 vss {cwire}
Cw_buffer_tail_n_2 buffer_tail_n_2 vss {cwire}
Cw_buffer_tail_n_3 buffer_tail_n_3 vss {cwire}
Cw_buffer_tail_n_foot buffer_tail_n_foot vss {cwire}
Cw_buffer_tn buffer_tn vss {cwire}
Cw_buffer_tp buffer_tp vss {cwire}
Cw_buffer_dp buffer_dp vss {cwire}
Cw_buffer_dm buffer_dm vss {cwire}
Cw_buffer_ep buffer_ep vss {cwire}
Cw_buffer_em buffer_em vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_out out vss {cwire}
.ends chargepump
