* Bias generator: pump reference, ring reference and preset levels
.subckt bias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd vss

* Ring reference core
NPcore_a_1 pcore_a_1 pcore vdd vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ 4-stack for matching, 0.38 uA/fin
NPcore_a_2 pcore_a_2 pcore pcore_a_1 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ stacked with NPcore_a_1
NPcore_a_3 pcore_a_3 pcore pcore_a_2 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ stacked with NPcore_a_1
NPcore_a_4 pcore pcore pcore_a_3 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ stacked, gm/ID 25 at the drain end
NPcore_b_1 pcore_b_1 pcore vdd vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ matches NPcore_a
NPcore_b_2 pcore_b_2 pcore pcore_b_1 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ stacked with NPcore_b_1
NPcore_b_3 pcore_b_3 pcore pcore_b_2 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ stacked with NPcore_b_1
NPcore_b_4 ncore pcore pcore_b_3 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ stacked with NPcore_b_1
NNcore_a ncore ncore vss vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ weak inversion, gm/ID 36
NNcore_b pcore ncore ndeg vss nmos_slvt nfin=256 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} $ 8x wider, nUt*ln8 = 57 mV across ndeg
NNdeg_1 ndeg vdd ndeg_1 vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ triode, 6 kOhm, sets 3 uA in the core
NNdeg_2 ndeg_1 vdd ndeg_2 vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ triode
NNdeg_3 ndeg_2 vdd vss vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ triode

* Hot-corner share
* An rvt device on the slvt gate line sits 130 mV further into weak inversion,
* so its current rises steeply with temperature. It adds 8% to nring at tt,
* 22% at ss (hot) and 2% at ff (cold), which cancels the core's own drift.
NNwarm pwarm ncore vss vss nmos_rvt nfin=512 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(512),1)} $ 0.75 nA/fin at tt, gm/ID 39
NPwarm_1 pwarm_1 pwarm vdd vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ weak inversion diode
NPwarm_2 pwarm_2 pwarm pwarm_1 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ stacked with NPwarm_1
NPwarm_3 pwarm_3 pwarm pwarm_2 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ stacked with NPwarm_1
NPwarm_4 pwarm pwarm pwarm_3 vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ stacked with NPwarm_1
NPwarm_out_1 pwarm_out_1 pwarm vdd vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ x4, 1.5 uA at tt, 4.8 uA at ss
NPwarm_out_2 pwarm_out_2 pwarm pwarm_out_1 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ stacked with NPwarm_out_1
NPwarm_out_3 pwarm_out_3 pwarm pwarm_out_2 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ stacked with NPwarm_out_1
NPwarm_out_4 nring pwarm pwarm_out_3 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ stacked with NPwarm_out_1

* Ring output
NPring_1 pring_1 pcore vdd vdd pmos_rvt nfin=49 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(49),1)} $ x6 of the core branch, 18.4 uA
NPring_2 pring_2 pcore pring_1 vdd pmos_rvt nfin=49 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(49),1)} $ stacked with NPring_1
NPring_3 pring_3 pcore pring_2 vdd pmos_rvt nfin=49 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(49),1)} $ stacked with NPring_1
NPring_4 nring pcore pring_3 vdd pmos_rvt nfin=49 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(49),1)} $ stacked with NPring_1
NNring nring nring vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ interface diode, gm/ID 12
Cring nring vss {2p*cap_scale} $ holds nring against the ring's kickback

* Start-up
NPstart_1 startup nring start_1 vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ weak pull-up, off once nring is up
NPstart_2 start_1 nring vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ stacked for a low trip point
NNstart_sense startup nring vss vss nmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ holds startup near 0 V in operation
NNstart pcore startup vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ pulls pcore low from zero current

* Reference voltage
* An rvt diode at 3 uA/fin gives 0.40 V within 1.2% at every corner
NPvref_1 pvref_1 pcore vdd vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ x4, 12 uA
NPvref_2 pvref_2 pcore pvref_1 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ stacked with NPvref_1
NPvref_3 pvref_3 pcore pvref_2 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ stacked with NPvref_1
NPvref_4 vref pcore pvref_3 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ stacked with NPvref_1
NNvref vref vref vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ 3 uA/fin, near the zero-TC density
Cvref vref vss {1p*cap_scale}

* Resistor loop amplifier
* Forces vref across Rref, so the pump current scales as 1/res_scale
NNota_tail ota_tail ncore vss vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 1.5 uA, half of NNcore_a
NNota_a ota_load vres ota_tail vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ gm/ID 37, fins for offset
NNota_b preg vref ota_tail vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ matches NNota_a
Rota_a vdd ota_src_a {100k*res_scale}
Rota_b vdd ota_src_b {100k*res_scale}
NPota_a ota_load ota_load ota_src_a vdd pmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ gm/ID 25, 77 mV of degeneration
NPota_b preg ota_load ota_src_b vdd pmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ matches NPota_a
Ccomp preg vdd {1p*cap_scale}

* Pump reference current
Rpass vdd pass_src {8k*res_scale}
NPpass vres preg pass_src vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ gm/ID 26, 80 mV of degeneration
Rref vres vss {40.5k*res_scale}
Rnbias vdd nbias_src {8k*res_scale}
NPnbias nbias preg nbias_src vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ copy of NPpass, drain within 15 mV of vres
NNnbias nbias nbias vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ interface diode, gm/ID 17
Cnbias nbias vss {1p*cap_scale}

* Copy for the PMOS diode
* The master and the copy sit under cascodes gated by vref, so both drains
* are near 0.17 V. A plain mirror from nbias would see 0.39 V against 0.29 V
* and lose 3 to 5% of the current.
Rmaster vdd master_src {8k*res_scale}
NPmaster nmaster preg master_src vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ copy of NPpass
NNmaster_casc nmaster vref nmaster_foot vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ low-voltage cascode
NNmaster nmaster_foot nmaster vss vss nmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ gm/ID 22, VDS 0.18 V
NNcopy_casc pbias vref ncopy_foot vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ matches NNmaster_casc
NNcopy ncopy_foot nmaster vss vss nmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ matches NNmaster
NPpbias pbias pbias vdd vdd pmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ interface diode, gm/ID 13
Cpbias pbias vdd {1p*cap_scale}

* Preset string
* Taps at 27, 32 and 37 seventieths of vdd, so vpre follows the supply.
* 20 uA at tt gives about 10 kOhm at vpre.
Rpre_top vdd tap2 {16.5k*res_scale}
Rpre_2 tap2 tap1 {2.5k*res_scale}
Rpre_1 tap1 tap0 {2.5k*res_scale}
Rpre_0 tap0 vss {13.5k*res_scale}

* Select decode
NPinv0 vsel0b vsel0 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNinv0 vsel0b vsel0 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NPinv1 vsel1b vsel1 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNinv1 vsel1b vsel1 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NPnor0_a nor0_mid vsel0 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ sel0 high at code 0
NPnor0_b sel0 vsel1 nor0_mid vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNnor0_a sel0 vsel0 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNnor0_b sel0 vsel1 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NPnor1_a nor1_mid vsel0b vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ sel1 high at code 1
NPnor1_b sel1 vsel1 nor1_mid vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNnor1_a sel1 vsel0b vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNnor1_b sel1 vsel1 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NPinv_s0 sel0b sel0 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNinv_s0 sel0b sel0 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NPinv_s1 sel1b sel1 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNinv_s1 sel1b sel1 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic

* Tap switches, codes 2 and 3 both take tap2
NNtg0 tap0 sel0 vpre vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt for 0.3 V overdrive at mid-rail
NPtg0 tap0 sel0b vpre vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg1 tap1 sel1 vpre vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg1 tap1 sel1b vpre vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg2 tap2 vsel1 vpre vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg2 tap2 vsel1b vpre vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
Cvpre vpre vss {1p*cap_scale}

* Wire loads
Cw_pcore_a_1 pcore_a_1 vss {cwire}
Cw_pcore_a_2 pcore_a_2 vss {cwire}
Cw_pcore_a_3 pcore_a_3 vss {cwire}
Cw_pcore_b_1 pcore_b_1 vss {cwire}
Cw_pcore_b_2 pcore_b_2 vss {cwire}
Cw_pcore_b_3 pcore_b_3 vss {cwire}
Cw_pcore pcore vss {cwire}
Cw_ncore ncore vss {cwire}
Cw_ndeg ndeg vss {cwire}
Cw_ndeg_1 ndeg_1 vss {cwire}
Cw_ndeg_2 ndeg_2 vss {cwire}
Cw_pwarm_1 pwarm_1 vss {cwire}
Cw_pwarm_2 pwarm_2 vss {cwire}
Cw_pwarm_3 pwarm_3 vss {cwire}
Cw_pwarm_out_1 pwarm_out_1 vss {cwire}
Cw_pwarm_out_2 pwarm_out_2 vss {cwire}
Cw_pwarm_out_3 pwarm_out_3 vss {cwire}
Cw_pwarm pwarm vss {cwire}
Cw_pring_1 pring_1 vss {cwire}
Cw_pring_2 pring_2 vss {cwire}
Cw_pring_3 pring_3 vss {cwire}
Cw_nring nring vss {cwire}
Cw_startup startup vss {cwire}
Cw_start_1 start_1 vss {cwire}
Cw_pvref_1 pvref_1 vss {cwire}
Cw_pvref_2 pvref_2 vss {cwire}
Cw_pvref_3 pvref_3 vss {cwire}
Cw_vref vref vss {cwire}
Cw_ota_tail ota_tail vss {cwire}
Cw_ota_load ota_load vss {cwire}
Cw_ota_src_a ota_src_a vss {cwire}
Cw_ota_src_b ota_src_b vss {cwire}
Cw_preg preg vss {cwire}
Cw_pass_src pass_src vss {cwire}
Cw_vres vres vss {cwire}
Cw_nbias_src nbias_src vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_master_src master_src vss {cwire}
Cw_nmaster nmaster vss {cwire}
Cw_nmaster_foot nmaster_foot vss {cwire}
Cw_ncopy_foot ncopy_foot vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_tap0 tap0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_vsel0b vsel0b vss {cwire}
Cw_vsel1b vsel1b vss {cwire}
Cw_nor0_mid nor0_mid vss {cwire}
Cw_nor1_mid nor1_mid vss {cwire}
Cw_sel0 sel0 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel0b sel0b vss {cwire}
Cw_sel1b sel1b vss {cwire}
Cw_vpre vpre vss {cwire}
.ends
