* Four-stage pseudo-differential ring oscillator with a 4-bit band bank
.subckt vco vctrl band0 band1 band2 band3 nring outp outn vdd vss

* Bias leg, fixed share plus vctrl share
Nfixed pmirror nring vss vss nmos_rvt nfin=768 l=320n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(768),1)} $ copy of the nring diode, 1:1, 112 uA at tt

* Source degeneration keeps the vctrl share linear. Its slvt device stays
* near weak inversion even at 0.45 V, so 1/gm stays well under Rdegen.
Nvctrl pmirror vctrl degen vss nmos_slvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ 10 to 40 uA over the window at tt
Rdegen degen vss {6.6k*res_scale}

* Leg mirrors
Npdiode pmirror pmirror vdd vdd pmos_rvt nfin=100 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(100),1)} $ 1.3 uA/fin, gm/ID 17, long for flicker
Npcopy nmirror pmirror vdd vdd pmos_rvt nfin=100 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(100),1)} $ copies the leg into the nmos diode
Nndiode nmirror nmirror vss vss nmos_rvt nfin=100 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(100),1)} $ 1.3 uA/fin, gm/ID 22

* Ring current, shared by all four stages
* One source a rail: each stage draws in bursts, and the sum stays steady enough
* that header and footer stay in saturation.
Nheader top pmirror vdd vdd pmos_rvt nfin=600 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(600),1)} $ 6x the leg, 0.8 mA at mid vctrl, vdsat 0.13 V
Nfooter bottom nmirror vss vss nmos_rvt nfin=600 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(600),1)} $ 6x the leg, vdsat 0.11 V

* Stage 1, inputs crossed from stage 4
N1p_up ring1p outn top vdd pmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ lvt for 0.34 V between rails, sets band 0 speed
N1p_down ring1p outn bottom vss nmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ matches the pmos drive at these rails
N1p_hold_up ring1p ring1n top vdd pmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ latch at 0.58 of the inverter, see start-up
N1p_hold_down ring1p ring1n bottom vss nmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ latch at 0.58 of the inverter
N1n_up ring1n outp top vdd pmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_up
N1n_down ring1n outp bottom vss nmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_down
N1n_hold_up ring1n ring1p top vdd pmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_up
N1n_hold_down ring1n ring1p bottom vss nmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_down

* Stage 2
N2p_up ring2p ring1p top vdd pmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_up
N2p_down ring2p ring1p bottom vss nmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_down
N2p_hold_up ring2p ring2n top vdd pmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_up
N2p_hold_down ring2p ring2n bottom vss nmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_down
N2n_up ring2n ring1n top vdd pmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_up
N2n_down ring2n ring1n bottom vss nmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_down
N2n_hold_up ring2n ring2p top vdd pmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_up
N2n_hold_down ring2n ring2p bottom vss nmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_down

* Stage 3
N3p_up ring3p ring2p top vdd pmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_up
N3p_down ring3p ring2p bottom vss nmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_down
N3p_hold_up ring3p ring3n top vdd pmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_up
N3p_hold_down ring3p ring3n bottom vss nmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_down
N3n_up ring3n ring2n top vdd pmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_up
N3n_down ring3n ring2n bottom vss nmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_down
N3n_hold_up ring3n ring3p top vdd pmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_up
N3n_hold_down ring3n ring3p bottom vss nmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_down

* Stage 4
N4p_up outp ring3p top vdd pmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_up
N4p_down outp ring3p bottom vss nmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_down
N4p_hold_up outp outn top vdd pmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_up
N4p_hold_down outp outn bottom vss nmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_down
N4n_up outn ring3n top vdd pmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_up
N4n_down outn ring3n bottom vss nmos_lvt nfin=225 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(225),1)} $ as N1p_down
N4n_hold_up outn outp top vdd pmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_up
N4n_hold_down outn outp bottom vss nmos_lvt nfin=130 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(130),1)} $ as N1p_hold_down

* Band bank, binary, band 0 is the fastest
* A 2.35 fF unit keeps the top step (band 0 to 1) near 5% at tt.
C1p_0 ring1p bank1p_0 {2.35f*cap_scale}
N1p_switch0 bank1p_0 band0 vss vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ unit switch, 1.5 kOhm against 2.35 fF
C1p_1 ring1p bank1p_1 {4.7f*cap_scale}
N1p_switch1 bank1p_1 band1 vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2x the unit, same RC
C1p_2 ring1p bank1p_2 {9.4f*cap_scale}
N1p_switch2 bank1p_2 band2 vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 4x the unit, same RC
C1p_3 ring1p bank1p_3 {18.8f*cap_scale}
N1p_switch3 bank1p_3 band3 vss vss nmos_rvt nfin=32 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ 8x the unit, same RC
C1n_0 ring1n bank1n_0 {2.35f*cap_scale}
N1n_switch0 bank1n_0 band0 vss vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ unit switch, 1.5 kOhm against 2.35 fF
C1n_1 ring1n bank1n_1 {4.7f*cap_scale}
N1n_switch1 bank1n_1 band1 vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2x the unit, same RC
C1n_2 ring1n bank1n_2 {9.4f*cap_scale}
N1n_switch2 bank1n_2 band2 vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 4x the unit, same RC
C1n_3 ring1n bank1n_3 {18.8f*cap_scale}
N1n_switch3 bank1n_3 band3 vss vss nmos_rvt nfin=32 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ 8x the unit, same RC
C2p_0 ring2p bank2p_0 {2.35f*cap_scale}
N2p_switch0 bank2p_0 band0 vss vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ unit switch, 1.5 kOhm against 2.35 fF
C2p_1 ring2p bank2p_1 {4.7f*cap_scale}
N2p_switch1 bank2p_1 band1 vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2x the unit, same RC
C2p_2 ring2p bank2p_2 {9.4f*cap_scale}
N2p_switch2 bank2p_2 band2 vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 4x the unit, same RC
C2p_3 ring2p bank2p_3 {18.8f*cap_scale}
N2p_switch3 bank2p_3 band3 vss vss nmos_rvt nfin=32 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ 8x the unit, same RC
C2n_0 ring2n bank2n_0 {2.35f*cap_scale}
N2n_switch0 bank2n_0 band0 vss vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ unit switch, 1.5 kOhm against 2.35 fF
C2n_1 ring2n bank2n_1 {4.7f*cap_scale}
N2n_switch1 bank2n_1 band1 vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2x the unit, same RC
C2n_2 ring2n bank2n_2 {9.4f*cap_scale}
N2n_switch2 bank2n_2 band2 vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 4x the unit, same RC
C2n_3 ring2n bank2n_3 {18.8f*cap_scale}
N2n_switch3 bank2n_3 band3 vss vss nmos_rvt nfin=32 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ 8x the unit, same RC
C3p_0 ring3p bank3p_0 {2.35f*cap_scale}
N3p_switch0 bank3p_0 band0 vss vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ unit switch, 1.5 kOhm against 2.35 fF
C3p_1 ring3p bank3p_1 {4.7f*cap_scale}
N3p_switch1 bank3p_1 band1 vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2x the unit, same RC
C3p_2 ring3p bank3p_2 {9.4f*cap_scale}
N3p_switch2 bank3p_2 band2 vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 4x the unit, same RC
C3p_3 ring3p bank3p_3 {18.8f*cap_scale}
N3p_switch3 bank3p_3 band3 vss vss nmos_rvt nfin=32 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ 8x the unit, same RC
C3n_0 ring3n bank3n_0 {2.35f*cap_scale}
N3n_switch0 bank3n_0 band0 vss vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ unit switch, 1.5 kOhm against 2.35 fF
C3n_1 ring3n bank3n_1 {4.7f*cap_scale}
N3n_switch1 bank3n_1 band1 vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2x the unit, same RC
C3n_2 ring3n bank3n_2 {9.4f*cap_scale}
N3n_switch2 bank3n_2 band2 vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 4x the unit, same RC
C3n_3 ring3n bank3n_3 {18.8f*cap_scale}
N3n_switch3 bank3n_3 band3 vss vss nmos_rvt nfin=32 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ 8x the unit, same RC
C4p_0 outp bank4p_0 {2.35f*cap_scale}
N4p_switch0 bank4p_0 band0 vss vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ unit switch, 1.5 kOhm against 2.35 fF
C4p_1 outp bank4p_1 {4.7f*cap_scale}
N4p_switch1 bank4p_1 band1 vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2x the unit, same RC
C4p_2 outp bank4p_2 {9.4f*cap_scale}
N4p_switch2 bank4p_2 band2 vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 4x the unit, same RC
C4p_3 outp bank4p_3 {18.8f*cap_scale}
N4p_switch3 bank4p_3 band3 vss vss nmos_rvt nfin=32 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ 8x the unit, same RC
C4n_0 outn bank4n_0 {2.35f*cap_scale}
N4n_switch0 bank4n_0 band0 vss vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ unit switch, 1.5 kOhm against 2.35 fF
C4n_1 outn bank4n_1 {4.7f*cap_scale}
N4n_switch1 bank4n_1 band1 vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 2x the unit, same RC
C4n_2 outn bank4n_2 {9.4f*cap_scale}
N4n_switch2 bank4n_2 band2 vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 4x the unit, same RC
C4n_3 outn bank4n_3 {18.8f*cap_scale}
N4n_switch3 bank4n_3 band3 vss vss nmos_rvt nfin=32 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ 8x the unit, same RC

* Start-up
* Equal outputs on every stage (1 and 3 high, 2 and 4 low) are a DC state of an
* even ring that the output swap cannot break. With the latch at 0.58 of the
* inverter that state is not stable (at ss the ring stays in it with the latch at
* 0.35 and leaves it at 0.41). The stacks pull ring1p away from ring1n whenever
* both sit at one rail, so the ring also leaves it without noise or mismatch.
Nkick_down ring1p ring1n kick_down vss nmos_lvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ off in normal swing, small next to the latch
Nkick_down_b kick_down ring1p bottom vss nmos_lvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ in series, conducts only with both high
Nkick_up ring1p ring1n kick_up vdd pmos_lvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ mirror of the pull-down for both low
Nkick_up_b kick_up ring1p top vdd pmos_lvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ in series, conducts only with both low

* Wire loads
Cw_pmirror pmirror vss {cwire}
Cw_degen degen vss {cwire}
Cw_nmirror nmirror vss {cwire}
Cw_top top vss {cwire}
Cw_bottom bottom vss {cwire}
Cw_bank1p_0 bank1p_0 vss {cwire}
Cw_bank1p_1 bank1p_1 vss {cwire}
Cw_bank1p_2 bank1p_2 vss {cwire}
Cw_bank1p_3 bank1p_3 vss {cwire}
Cw_bank1n_0 bank1n_0 vss {cwire}
Cw_bank1n_1 bank1n_1 vss {cwire}
Cw_bank1n_2 bank1n_2 vss {cwire}
Cw_bank1n_3 bank1n_3 vss {cwire}
Cw_bank2p_0 bank2p_0 vss {cwire}
Cw_bank2p_1 bank2p_1 vss {cwire}
Cw_bank2p_2 bank2p_2 vss {cwire}
Cw_bank2p_3 bank2p_3 vss {cwire}
Cw_bank2n_0 bank2n_0 vss {cwire}
Cw_bank2n_1 bank2n_1 vss {cwire}
Cw_bank2n_2 bank2n_2 vss {cwire}
Cw_bank2n_3 bank2n_3 vss {cwire}
Cw_bank3p_0 bank3p_0 vss {cwire}
Cw_bank3p_1 bank3p_1 vss {cwire}
Cw_bank3p_2 bank3p_2 vss {cwire}
Cw_bank3p_3 bank3p_3 vss {cwire}
Cw_bank3n_0 bank3n_0 vss {cwire}
Cw_bank3n_1 bank3n_1 vss {cwire}
Cw_bank3n_2 bank3n_2 vss {cwire}
Cw_bank3n_3 bank3n_3 vss {cwire}
Cw_bank4p_0 bank4p_0 vss {cwire}
Cw_bank4p_1 bank4p_1 vss {cwire}
Cw_bank4p_2 bank4p_2 vss {cwire}
Cw_bank4p_3 bank4p_3 vss {cwire}
Cw_bank4n_0 bank4n_0 vss {cwire}
Cw_bank4n_1 bank4n_1 vss {cwire}
Cw_bank4n_2 bank4n_2 vss {cwire}
Cw_bank4n_3 bank4n_3 vss {cwire}
Cw_kick_down kick_down vss {cwire}
Cw_kick_up kick_up vss {cwire}
Cw_ring1p ring1p vss {cwire}
Cw_ring1n ring1n vss {cwire}
Cw_ring2p ring2p vss {cwire}
Cw_ring2n ring2n vss {cwire}
Cw_ring3p ring3p vss {cwire}
Cw_ring3n ring3n vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends vco
