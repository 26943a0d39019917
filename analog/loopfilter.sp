* Third-order passive loop filter with a 4-bit ctrim on C1, C2 and C3
.subckt loopfilter in out ctrim0 ctrim1 ctrim2 ctrim3 vss

* Resistors
R1 in c1top {10k*res_scale}
R3 in out {6k*res_scale}

* Trim law
* Each bank is 0.38 of its nominal value fixed plus binary steps of 0.06 of it,
* so codes 0 to 15 run from x0.38 to x1.28. The calibration's 120 ns zero needs
* x0.75 at tt (code 6), x0.52 at ss (code 2) and x1.17 at ff (code 13), which
* leaves two codes at each end. A step is at most 11.5% of the value at code 2.

* Off bottom plates float near 0 V and follow vctrl down. Below about -30 mV
* the off switches conduct backwards, and at ss (125 C) a 50 mV fall of vctrl
* lets 9% more charge in within 2 us. The RC calibration therefore ramps vctrl
* upward only, and the C1 switches are sized to 3 ns rather than 1 ns to keep
* the leak down, which moves the zero by 0.5% at most.

* C1 bank
C1_base c1top vss {6.08p*cap_scale}
C1_0 c1top b1_0 {0.96p*cap_scale}
N1_0 b1_0 ctrim0 vss vss nmos_rvt nfin=6 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(6),1)} $ 1930 Ohm at ss, 3 ns with its capacitor
C1_1 c1top b1_1 {1.92p*cap_scale}
N1_1 b1_1 ctrim1 vss vss nmos_rvt nfin=11 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(11),1)} $ 1050 Ohm at ss
C1_2 c1top b1_2 {3.84p*cap_scale}
N1_2 b1_2 ctrim2 vss vss nmos_rvt nfin=22 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(22),1)} $ 530 Ohm at ss
C1_3 c1top b1_3 {7.68p*cap_scale}
N1_3 b1_3 ctrim3 vss vss nmos_rvt nfin=44 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(44),1)} $ 260 Ohm at ss

* C2 bank
C2_base in vss {121.6f*cap_scale}
C2_0 in b2_0 {19.2f*cap_scale}
N2_0 b2_0 ctrim0 vss vss nmos_rvt nfin=7 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(7),1)} $ 1660 Ohm at ss, 50 ps with its capacitor
C2_1 in b2_1 {38.4f*cap_scale}
N2_1 b2_1 ctrim1 vss vss nmos_rvt nfin=13 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(13),1)} $ 890 Ohm at ss
C2_2 in b2_2 {76.8f*cap_scale}
N2_2 b2_2 ctrim2 vss vss nmos_rvt nfin=26 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(26),1)} $ 450 Ohm at ss
C2_3 in b2_3 {153.6f*cap_scale}
N2_3 b2_3 ctrim3 vss vss nmos_rvt nfin=53 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(53),1)} $ 220 Ohm at ss

* C3 bank
C3_base out vss {60.8f*cap_scale}
C3_0 out b3_0 {9.6f*cap_scale}
N3_0 b3_0 ctrim0 vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ 2900 Ohm at ss, 50 ps with its capacitor
C3_1 out b3_1 {19.2f*cap_scale}
N3_1 b3_1 ctrim1 vss vss nmos_rvt nfin=7 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(7),1)} $ 1660 Ohm at ss
C3_2 out b3_2 {38.4f*cap_scale}
N3_2 b3_2 ctrim2 vss vss nmos_rvt nfin=13 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(13),1)} $ 890 Ohm at ss
C3_3 out b3_3 {76.8f*cap_scale}
N3_3 b3_3 ctrim3 vss vss nmos_rvt nfin=26 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(26),1)} $ 450 Ohm at ss

* Wire loads
Cw_c1top c1top vss {cwire}
Cw_out out vss {cwire}
Cw_b1_0 b1_0 vss {cwire}
Cw_b1_1 b1_1 vss {cwire}
Cw_b1_2 b1_2 vss {cwire}
Cw_b1_3 b1_3 vss {cwire}
Cw_b2_0 b2_0 vss {cwire}
Cw_b2_1 b2_1 vss {cwire}
Cw_b2_2 b2_2 vss {cwire}
Cw_b2_3 b2_3 vss {cwire}
Cw_b3_0 b3_0 vss {cwire}
Cw_b3_1 b3_1 vss {cwire}
Cw_b3_2 b3_2 vss {cwire}
Cw_b3_3 b3_3 vss {cwire}
.ends
