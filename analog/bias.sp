* Bias generator: pump reference, ring reference and preset levels
.subckt bias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd vss

* Ring reference core
NPcore_a_1 pcore_a_1 pcore vdd vdd pmos_rvt nfin=256 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} $ 4-stack for matching, 0.38 uA/fin
NPcore_a_2 pcore_a_2 pcore pcore_a_1 vdd pmos_rvt nfin=256 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} $ stacked with NPcore_a_1
NPcore_a_3 pcore_a_3 pcore pcore_a_2 vdd pmos_rvt nfin=256 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} $ stacked with NPcore_a_1
NPcore_a_4 pcore pcore pcore_a_3 vdd pmos_rvt nfin=256 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} $ stacked, gm/ID 25 at the drain end
NPcore_b_1 pcore_b_1 pcore vdd vdd pmos_rvt nfin=256 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} $ matches NPcore_a
NPcore_b_2 pcore_b_2 pcore pcore_b_1 vdd pmos_rvt nfin=256 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} $ stacked with NPcore_b_1
NPcore_b_3 pcore_b_3 pcore pcore_b_2 vdd pmos_rvt nfin=256 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} $ stacked with NPcore_b_1
NPcore_b_4 ncore pcore pcore_b_3 vdd pmos_rvt nfin=256 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} $ stacked with NPcore_b_1
NNcore_a ncore ncore vss vss nmos_slvt nfin=1024 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1024),1)} $ weak inversion, gm/ID 36
NNcore_b pcore ncore ndeg vss nmos_slvt nfin=16384 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16384),1)} $ 16x wider, nUt*ln16 = 76 mV across ndeg
NNdeg_1 ndeg vdd ndeg_1 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} $ triode, 24 fins for matching, 96 uA in the core
NNdeg_2 ndeg_1 vdd ndeg_2 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} $ triode
NNdeg_3 ndeg_2 vdd vss vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} $ triode

* Ring output
* nring carries the core's mirror less two sinks. The core's current rises with
* temperature and is half as large again on a fast die, while a ring held at
* one current speeds up when hot, fast or at a high supply. The sinks take
* current away where the ring needs less, so nring falls from 90 uA at ss and
* -40 C to 75 uA at ss and 125 C, and stays under 101 uA at ff and 125 C.
NPring_1 pring_1 pcore vdd vdd pmos_rvt nfin=435 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(435),1)} $ 1.7x the core branch, 161 uA at tt before the sinks
NPring_2 pring_2 pcore pring_1 vdd pmos_rvt nfin=435 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(435),1)} $ stacked with NPring_1
NPring_3 pring_3 pcore pring_2 vdd pmos_rvt nfin=435 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(435),1)} $ stacked with NPring_1
NPring_4 nring pcore pring_3 vdd pmos_rvt nfin=435 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(435),1)} $ stacked with NPring_1
NNring nring nring vss vss nmos_rvt nfin=768 l=320n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(768),1)} $ interface diode, same size and length as Nfixed in the ring
Cring nring vss {0.2p*cap_scale} $ small, so nring settles fast after the ring's start-up kick

* Hot sink
* An rvt device on the slvt gate line sits deep in weak inversion, so its
* current rises steeply with temperature: 3 uA at ss and -40 C, 18 uA at tt and
* 91 uA at ff and 125 C. Its drain sits under a cascode. With the 11400 fins
* straight on nring, a bias deck of 20 dies stopped at ff during start-up, and
* with their drain on the supply it ran.
NNhot_casc nring vref nhot vss nmos_slvt nfin=128 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ holds nhot near 0.25 V; off until vref is up
NNhot nhot ncore vss vss nmos_rvt nfin=11400 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(11400),1)} $ 1.6 nA/fin at tt, gm/ID 38; 20 nm carries 2.4x the current a fin of 40 nm

* Supply sink
* A long sram-flavour device gated by the supply, whose threshold is the
* highest in the kit, so its current grows fastest with the supply and on a
* fast die: 20 uA at ss and -40 C, 31 uA at tt, 58 uA at ff and -40 C, and
* +36% from 0.665 to 0.735 V at ff and 125 C. nring then falls a little with
* the supply, as the ring at one current speeds up with it.
NNsupply nring vdd vss vss nmos_sram nfin=23 l=1000n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(23),1)} $ long, so gm/ID 5.6 keeps its mismatch near 0.5% of nring at tt

* Start-up
* Cstart couples the startup node to the supply, so the kick begins with the
* supply ramp and its release takes a few ns that a 1 ns step can follow. With
* the node switching freely, 2 to 10 of 100 power-ups at -40 C stopped with
* timestep too small at 1 ns steps (gear), and none of 160 with Cstart.
NPstart_1 startup nring start_1 vdd pmos_rvt nfin=1 l=160n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ weak pull-up, off once nring is up; long, so it stays off at ff and 125 C with nring at 0.29 V
NPstart_2 start_1 nring vdd vdd pmos_rvt nfin=1 l=160n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ stacked for a low trip point
NNstart_sense startup nring vss vss nmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} $ holds startup near 0 V in operation
NNstart pcore startup vss vss nmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ pulls pcore low from zero current
Cstart startup vdd {10f*cap_scale}

* Reference voltage
* A four-high rvt diode at the density of one device at 3 uA/fin gives 0.40 V
* within 1.2% at every corner, and its 64 fins in all hold the mismatch near 2 mV.
NPvref_1 pvref_1 pcore vdd vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ x4, 12 uA
NPvref_2 pvref_2 pcore pvref_1 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ stacked with NPvref_1
NPvref_3 pvref_3 pcore pvref_2 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ stacked with NPvref_1
NPvref_4 vref pcore pvref_3 vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ stacked with NPvref_1
NNvref_1 vref vref nvref_1 vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ near the zero-TC density
NNvref_2 nvref_1 vref nvref_2 vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ stacked with NNvref_1
NNvref_3 nvref_2 vref nvref_3 vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ stacked with NNvref_1
NNvref_4 nvref_3 vref vss vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ stacked with NNvref_1
Cvref vref vss {1p*cap_scale}

* Resistor loop amplifier
* Forces vref across Rref, so the pump current scales as 1/res_scale
NNota_tail ota_tail ncore vss vss nmos_slvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)} $ 6 uA: preg slews 0.43 V in about 70 ns on Ccomp, crossover near 40 MHz, under the vres pole near 160 MHz
NNota_a ota_load vres ota_tail vss nmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ weak inversion, fins for offset
NNota_b preg vref ota_tail vss nmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ matches NNota_a
Rota_a vdd ota_src_a {25k*res_scale} $ 75 mV at 3 uA, leaves the load 0.2 V of headroom
Rota_b vdd ota_src_b {25k*res_scale}
NPota_a ota_load ota_load ota_src_a vdd pmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ 75 mV of degeneration
NPota_b preg ota_load ota_src_b vdd pmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ matches NPota_a
Ccomp preg vdd {1p*cap_scale}

* Pump reference current
Rpass vdd pass_src {5k*res_scale}
NPpass_1 vres preg ppass_1 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ weak inversion, 100 mV of degeneration
NPpass_2 ppass_1 preg ppass_2 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ stacked with NPpass_1
NPpass_3 ppass_2 preg ppass_3 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ stacked with NPpass_1
NPpass_4 ppass_3 preg pass_src vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ stacked with NPpass_1
Rref vres vss {20.25k*res_scale}
Rnbias vdd nbias_src {5k*res_scale}
NPnbias_1 nbias preg pnbias_1 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ copy of NPpass
NPnbias_2 pnbias_1 preg pnbias_2 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ stacked with NPnbias_1
NPnbias_3 pnbias_2 preg pnbias_3 vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ stacked with NPnbias_1
NPnbias_4 pnbias_3 preg nbias_src vdd pmos_rvt nfin=128 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(128),1)} $ stacked with NPnbias_1
NNnbias_1 nbias nbias nnbias_1 vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)} $ interface diode, eight pump slices
NNnbias_2 nnbias_1 nbias nnbias_2 vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)} $ stacked with NNnbias_1
NNnbias_3 nnbias_2 nbias nnbias_3 vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)} $ stacked with NNnbias_1
NNnbias_4 nnbias_3 nbias nbias_foot vss nmos_lvt nfin=64 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)} $ stacked with NNnbias_1
Rnbias_foot nbias_foot vss {4k*res_scale} $ 80 mV, the slices' own degeneration
Cnbias nbias vss {1p*cap_scale}

* Copy for the PMOS diode
* The master and the copy sit under cascodes gated by vref, so both drains
* are near 0.17 V. A plain mirror from nbias would see 0.39 V against 0.29 V
* and lose 3 to 5% of the current.
Rmaster vdd master_src {5k*res_scale}
NPmaster nmaster preg master_src vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} $ a quarter of the NPpass fins, one high, 20 uA
NNmaster_casc nmaster vref nmaster_foot vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ low-voltage cascode
NNmaster nmaster_foot nmaster vss vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ gm/ID 22, VDS 0.18 V
NNcopy_casc pbias vref ncopy_foot vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ matches NNmaster_casc
NNcopy ncopy_foot nmaster vss vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} $ matches NNmaster
NPpbias pbias pbias vdd vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} $ interface diode, 2.5 uA/fin like the pump tails
Cpbias pbias vdd {1p*cap_scale}

* Preset string
* Eight taps from 0.300 to 0.643 of vdd (0.21 to 0.45 V at 0.70 V) in steps of
* 0.049, so vpre follows the supply. 20 uA at tt.
Rpre_top vdd tap7 {12.5k*res_scale}
Rpre_7 tap7 tap6 {1.715k*res_scale}
Rpre_6 tap6 tap5 {1.715k*res_scale}
Rpre_5 tap5 tap4 {1.715k*res_scale}
Rpre_4 tap4 tap3 {1.715k*res_scale}
Rpre_3 tap3 tap2 {1.715k*res_scale}
Rpre_2 tap2 tap1 {1.715k*res_scale}
Rpre_1 tap1 tap0 {1.715k*res_scale}
Rpre_0 tap0 vss {10.5k*res_scale}

* Select inverters
NPsel0 vsel0b vsel0 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNsel0 vsel0b vsel0 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NPsel1 vsel1b vsel1 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNsel1 vsel1b vsel1 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NPsel2 vsel2b vsel2 vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic
NNsel2 vsel2b vsel2 vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} $ minimum, static logic

* Tap tree, vsel0 first
* A binary tree of transmission gates takes 28 devices where a full decode
* would take 64. Three gates in series add about 5 kOhm to a static output.
NNtg0_0_low tap0 vsel0b pair0 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg0_0_low tap0 vsel0 pair0 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg0_0_high tap1 vsel0 pair0 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg0_0_high tap1 vsel0b pair0 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg0_1_low tap2 vsel0b pair1 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg0_1_low tap2 vsel0 pair1 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg0_1_high tap3 vsel0 pair1 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg0_1_high tap3 vsel0b pair1 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg0_2_low tap4 vsel0b pair2 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg0_2_low tap4 vsel0 pair2 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg0_2_high tap5 vsel0 pair2 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg0_2_high tap5 vsel0b pair2 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg0_3_low tap6 vsel0b pair3 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg0_3_low tap6 vsel0 pair3 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg0_3_high tap7 vsel0 pair3 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg0_3_high tap7 vsel0b pair3 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg1_0_low pair0 vsel1b quad0 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg1_0_low pair0 vsel1 quad0 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg1_0_high pair1 vsel1 quad0 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg1_0_high pair1 vsel1b quad0 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg1_1_low pair2 vsel1b quad1 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg1_1_low pair2 vsel1 quad1 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg1_1_high pair3 vsel1 quad1 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg1_1_high pair3 vsel1b quad1 vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg2_0_low quad0 vsel2b vpre vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg2_0_low quad0 vsel2 vpre vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NNtg2_0_high quad1 vsel2 vpre vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
NPtg2_0_high quad1 vsel2b vpre vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ slvt, mid-rail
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
Cw_pring_1 pring_1 vss {cwire}
Cw_pring_2 pring_2 vss {cwire}
Cw_pring_3 pring_3 vss {cwire}
Cw_nring nring vss {cwire}
Cw_nhot nhot vss {cwire}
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
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_tap6 tap6 vss {cwire}
Cw_tap7 tap7 vss {cwire}
Cw_vsel0b vsel0b vss {cwire}
Cw_vsel1b vsel1b vss {cwire}
Cw_vsel2b vsel2b vss {cwire}
Cw_nvref_1 nvref_1 vss {cwire}
Cw_nvref_2 nvref_2 vss {cwire}
Cw_nvref_3 nvref_3 vss {cwire}
Cw_ppass_1 ppass_1 vss {cwire}
Cw_ppass_2 ppass_2 vss {cwire}
Cw_ppass_3 ppass_3 vss {cwire}
Cw_pnbias_1 pnbias_1 vss {cwire}
Cw_pnbias_2 pnbias_2 vss {cwire}
Cw_pnbias_3 pnbias_3 vss {cwire}
Cw_nnbias_1 nnbias_1 vss {cwire}
Cw_nnbias_2 nnbias_2 vss {cwire}
Cw_nnbias_3 nnbias_3 vss {cwire}
Cw_nbias_foot nbias_foot vss {cwire}
Cw_pair0 pair0 vss {cwire}
Cw_pair1 pair1 vss {cwire}
Cw_pair2 pair2 vss {cwire}
Cw_pair3 pair3 vss {cwire}
Cw_quad0 quad0 vss {cwire}
Cw_quad1 quad1 vss {cwire}
Cw_vpre vpre vss {cwire}
.ends
