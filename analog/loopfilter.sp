* Third-order passive loop filter with ctrim capacitor banks
.subckt loopfilter in out ctrim0 ctrim1 ctrim2 ctrim3 vss

* Resistors
R1 in c1top {10k*res_scale}
R3 in out {6k*res_scale}

* C1 bank
* Every bank is 0.65 fixed plus 0.096 (bit 0), 0.206 (bit 1) and 0.443 (bit 2),
* and 0.065 and 0.140 that bits 0 and 1 add only while bit 2 is set. The AND
* pairs make the steps near geometric (11 to 15%) where plain binary weights
* would run from 21% down to 7%.
* Off bottom plates float near 0 V and follow vctrl down. Below about -30 mV
* the off switches conduct backwards, and at ss (125 C) a 50 mV fall of vctrl
* lets 9% more charge in within 2 us. The C1 switches are sized to 3 ns rather
* than 1 ns to keep that leak down, which moves the zero by 0.5% at most.
C1_base c1top vss {10.4p*cap_scale}
C1_l0 c1top b1_l0 {1.536p*cap_scale}
N1_l0 b1_l0 ctrim0 vss vss nmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 1450 Ohm at ss, 3 ns with its capacitor
C1_l1 c1top b1_l1 {3.299p*cap_scale}
N1_l1 b1_l1 ctrim1 vss vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 725 Ohm at ss, 3 ns with its capacitor
C1_h c1top b1_h {7.085p*cap_scale}
N1_h b1_h ctrim2 vss vss nmos_rvt nfin=33 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(33),1)} $ 352 Ohm at ss, 3 ns with its capacitor
C1_a0 c1top b1_a0 {1.04p*cap_scale}
N1_a0 b1_a0 ctrim0 m1 vss nmos_rvt nfin=10 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(10),1)} $ AND with ctrim2, 1160 Ohm at ss
C1_a1 c1top b1_a1 {2.24p*cap_scale}
N1_a1 b1_a1 ctrim1 m1 vss nmos_rvt nfin=21 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(21),1)} $ AND with ctrim2, 552 Ohm at ss
N1_m m1 ctrim2 vss vss nmos_rvt nfin=31 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(31),1)} $ shared AND switch, 374 Ohm at ss

* C2 bank
C2_base in vss {206f*cap_scale}
C2_l0 in b2_l0 {30.72f*cap_scale}
N2_l0 b2_l0 ctrim0 vss vss nmos_rvt nfin=9 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(9),1)} $ 1289 Ohm at ss, 50 ps with its capacitor
C2_l1 in b2_l1 {65.98f*cap_scale}
N2_l1 b2_l1 ctrim1 vss vss nmos_rvt nfin=19 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(19),1)} $ 611 Ohm at ss, 50 ps with its capacitor
C2_h in b2_h {141.7f*cap_scale}
N2_h b2_h ctrim2 vss vss nmos_rvt nfin=40 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(40),1)} $ 290 Ohm at ss, 50 ps with its capacitor
C2_a0 in b2_a0 {20.8f*cap_scale}
N2_a0 b2_a0 ctrim0 m2 vss nmos_rvt nfin=12 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(12),1)} $ AND with ctrim2, 967 Ohm at ss
C2_a1 in b2_a1 {44.8f*cap_scale}
N2_a1 b2_a1 ctrim1 m2 vss nmos_rvt nfin=25 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(25),1)} $ AND with ctrim2, 464 Ohm at ss
N2_m m2 ctrim2 vss vss nmos_rvt nfin=37 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(37),1)} $ shared AND switch, 314 Ohm at ss

* C3 bank
C3_base out vss {103f*cap_scale}
C3_l0 out b3_l0 {15.36f*cap_scale}
N3_l0 b3_l0 ctrim0 vss vss nmos_rvt nfin=5 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(5),1)} $ 2320 Ohm at ss, 50 ps with its capacitor
C3_l1 out b3_l1 {32.99f*cap_scale}
N3_l1 b3_l1 ctrim1 vss vss nmos_rvt nfin=10 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(10),1)} $ 1160 Ohm at ss, 50 ps with its capacitor
C3_h out b3_h {70.85f*cap_scale}
N3_h b3_h ctrim2 vss vss nmos_rvt nfin=20 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(20),1)} $ 580 Ohm at ss, 50 ps with its capacitor
C3_a0 out b3_a0 {10.4f*cap_scale}
N3_a0 b3_a0 ctrim0 m3 vss nmos_rvt nfin=6 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(6),1)} $ AND with ctrim2, 1933 Ohm at ss
C3_a1 out b3_a1 {22.4f*cap_scale}
N3_a1 b3_a1 ctrim1 m3 vss nmos_rvt nfin=13 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(13),1)} $ AND with ctrim2, 892 Ohm at ss
N3_m m3 ctrim2 vss vss nmos_rvt nfin=19 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(19),1)} $ shared AND switch, 611 Ohm at ss

* Wire loads
Cw_c1top c1top vss {cwire}
Cw_out out vss {cwire}
Cw_b1_l0 b1_l0 vss {cwire}
Cw_b1_l1 b1_l1 vss {cwire}
Cw_b1_h b1_h vss {cwire}
Cw_b1_a0 b1_a0 vss {cwire}
Cw_b1_a1 b1_a1 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_b2_l0 b2_l0 vss {cwire}
Cw_b2_l1 b2_l1 vss {cwire}
Cw_b2_h b2_h vss {cwire}
Cw_b2_a0 b2_a0 vss {cwire}
Cw_b2_a1 b2_a1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_b3_l0 b3_l0 vss {cwire}
Cw_b3_l1 b3_l1 vss {cwire}
Cw_b3_h b3_h vss {cwire}
Cw_b3_a0 b3_a0 vss {cwire}
Cw_b3_a1 b3_a1 vss {cwire}
Cw_m3 m3 vss {cwire}
.ends
