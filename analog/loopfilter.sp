* Third-order passive loop filter with a 4-bit ctrim on C1, C2 and C3
.subckt loopfilter in out ctrim0 ctrim1 ctrim2 ctrim3 vdd vss

* Resistors
R1 in c1top {10k*res_scale}
R3 in out {6k*res_scale}

* Trim law
* Each bank is 0.38 of its nominal value fixed plus binary steps of 0.06 of it,
* so codes 0 to 15 run from x0.38 to x1.28. The calibration's 120 ns zero needs
* x0.75 at tt (code 6), x0.52 at ss (code 2) and x1.17 at ff (code 13), which
* leaves two codes at each end. A step is at most 11.5% of the value at code 2.

* Trim switches
* An off capacitor has its bottom plate tied to its top plate by a transmission
* gate, so it holds no charge and the plate stays between ground and vctrl. Left
* floating, the plate followed vctrl below ground after a move down the window
* and turned its off switch on backwards.
* Each switch stands on a foot that a local inverter lifts to vdd when the bit
* is low, so the off switch has its gate below its source. What it leaks into
* the filter is then gate tunnelling, at most 0.45 nA for the whole filter (code
* 0 at 0.445 V, ff), where switches to ground would leak about 26 nA at ss.

* C1 bank
C1_base c1top vss {6.08p*cap_scale}
C1_0 c1top b1_0 {0.96p*cap_scale}
N1_0 b1_0 ctrim0 foot1_0 vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(6),1)} $ 1770 Ohm at ss with its footer, 2.0 ns with its capacitor
Nfoot1_0 foot1_0 ctrim0 vss vss nmos_rvt nfin=24 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} $ a fifth of the resistance
Nlift1_0 foot1_0 ctrim0 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low1_0 b1_0 foot1_0 c1top vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 12 pA off at ss, 42 kOhm at most with its partner
Ntie_high1_0 b1_0 ctrim0 c1top vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ 2 pA off at ss
C1_1 c1top b1_1 {1.92p*cap_scale}
N1_1 b1_1 ctrim1 foot1_1 vss nmos_rvt nfin=11 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(11),1)} $ 970 Ohm at ss with its footer
Nfoot1_1 foot1_1 ctrim1 vss vss nmos_rvt nfin=44 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(44),1)} $ a fifth of the resistance
Nlift1_1 foot1_1 ctrim1 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low1_1 b1_1 foot1_1 c1top vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Ntie_high1_1 b1_1 ctrim1 c1top vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
C1_2 c1top b1_2 {3.84p*cap_scale}
N1_2 b1_2 ctrim2 foot1_2 vss nmos_rvt nfin=22 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(22),1)} $ 480 Ohm at ss with its footer
Nfoot1_2 foot1_2 ctrim2 vss vss nmos_rvt nfin=88 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(88),1)} $ a fifth of the resistance
Nlift1_2 foot1_2 ctrim2 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low1_2 b1_2 foot1_2 c1top vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Ntie_high1_2 b1_2 ctrim2 c1top vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
C1_3 c1top b1_3 {7.68p*cap_scale}
N1_3 b1_3 ctrim3 foot1_3 vss nmos_rvt nfin=44 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(44),1)} $ 240 Ohm at ss with its footer
Nfoot1_3 foot1_3 ctrim3 vss vss nmos_rvt nfin=176 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(176),1)} $ a fifth of the resistance
Nlift1_3 foot1_3 ctrim3 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low1_3 b1_3 foot1_3 c1top vss nmos_sram nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ two fins, under 200 ns with its capacitor at ss
Ntie_high1_3 b1_3 ctrim3 c1top vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ two fins, under 200 ns with its capacitor at ss

* C2 bank
C2_base in vss {121.6f*cap_scale}
C2_0 in b2_0 {19.2f*cap_scale}
N2_0 b2_0 ctrim0 foot2_0 vss nmos_rvt nfin=7 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(7),1)} $ 1520 Ohm at ss with its footer, 35 ps with its capacitor
Nfoot2_0 foot2_0 ctrim0 vss vss nmos_rvt nfin=28 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(28),1)} $ a fifth of the resistance
Nlift2_0 foot2_0 ctrim0 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low2_0 b2_0 foot2_0 in vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Ntie_high2_0 b2_0 ctrim0 in vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
C2_1 in b2_1 {38.4f*cap_scale}
N2_1 b2_1 ctrim1 foot2_1 vss nmos_rvt nfin=13 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(13),1)} $ 820 Ohm at ss with its footer
Nfoot2_1 foot2_1 ctrim1 vss vss nmos_rvt nfin=52 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(52),1)} $ a fifth of the resistance
Nlift2_1 foot2_1 ctrim1 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low2_1 b2_1 foot2_1 in vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Ntie_high2_1 b2_1 ctrim1 in vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
C2_2 in b2_2 {76.8f*cap_scale}
N2_2 b2_2 ctrim2 foot2_2 vss nmos_rvt nfin=26 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(26),1)} $ 410 Ohm at ss with its footer
Nfoot2_2 foot2_2 ctrim2 vss vss nmos_rvt nfin=104 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(104),1)} $ a fifth of the resistance
Nlift2_2 foot2_2 ctrim2 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low2_2 b2_2 foot2_2 in vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Ntie_high2_2 b2_2 ctrim2 in vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
C2_3 in b2_3 {153.6f*cap_scale}
N2_3 b2_3 ctrim3 foot2_3 vss nmos_rvt nfin=53 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(53),1)} $ 200 Ohm at ss with its footer
Nfoot2_3 foot2_3 ctrim3 vss vss nmos_rvt nfin=212 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(212),1)} $ a fifth of the resistance
Nlift2_3 foot2_3 ctrim3 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low2_3 b2_3 foot2_3 in vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Ntie_high2_3 b2_3 ctrim3 in vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size

* C3 bank
C3_base out vss {60.8f*cap_scale}
C3_0 out b3_0 {9.6f*cap_scale}
N3_0 b3_0 ctrim0 foot3_0 vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ 2660 Ohm at ss with its footer, 31 ps with its capacitor
Nfoot3_0 foot3_0 ctrim0 vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ a fifth of the resistance
Nlift3_0 foot3_0 ctrim0 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low3_0 b3_0 foot3_0 out vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Ntie_high3_0 b3_0 ctrim0 out vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
C3_1 out b3_1 {19.2f*cap_scale}
N3_1 b3_1 ctrim1 foot3_1 vss nmos_rvt nfin=7 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(7),1)} $ 1520 Ohm at ss with its footer
Nfoot3_1 foot3_1 ctrim1 vss vss nmos_rvt nfin=28 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(28),1)} $ a fifth of the resistance
Nlift3_1 foot3_1 ctrim1 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low3_1 b3_1 foot3_1 out vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Ntie_high3_1 b3_1 ctrim1 out vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
C3_2 out b3_2 {38.4f*cap_scale}
N3_2 b3_2 ctrim2 foot3_2 vss nmos_rvt nfin=13 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(13),1)} $ 820 Ohm at ss with its footer
Nfoot3_2 foot3_2 ctrim2 vss vss nmos_rvt nfin=52 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(52),1)} $ a fifth of the resistance
Nlift3_2 foot3_2 ctrim2 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low3_2 b3_2 foot3_2 out vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Ntie_high3_2 b3_2 ctrim2 out vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
C3_3 out b3_3 {76.8f*cap_scale}
N3_3 b3_3 ctrim3 foot3_3 vss nmos_rvt nfin=26 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(26),1)} $ 410 Ohm at ss with its footer
Nfoot3_3 foot3_3 ctrim3 vss vss nmos_rvt nfin=104 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(104),1)} $ a fifth of the resistance
Nlift3_3 foot3_3 ctrim3 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ static, minimum size
Ntie_low3_3 b3_3 foot3_3 out vss nmos_sram nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size
Ntie_high3_3 b3_3 ctrim3 out vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum size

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
Cw_foot1_0 foot1_0 vss {cwire}
Cw_foot1_1 foot1_1 vss {cwire}
Cw_foot1_2 foot1_2 vss {cwire}
Cw_foot1_3 foot1_3 vss {cwire}
Cw_foot2_0 foot2_0 vss {cwire}
Cw_foot2_1 foot2_1 vss {cwire}
Cw_foot2_2 foot2_2 vss {cwire}
Cw_foot2_3 foot2_3 vss {cwire}
Cw_foot3_0 foot3_0 vss {cwire}
Cw_foot3_1 foot3_1 vss {cwire}
Cw_foot3_2 foot3_2 vss {cwire}
Cw_foot3_3 foot3_3 vss {cwire}
.ends
