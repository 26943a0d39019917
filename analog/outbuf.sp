* Ring output to a full-swing clock
.subckt outbuf inp inn out vdd vss

* Complementary converter
* Each edge of single has one direct and one mirrored path, so rise and fall
* stay matched over corners and the crossing of inp and inn sets both.
Nsense_up pull_up_gate inp vss vss nmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ lvt for the 0.18 to 0.52 V ring swing
Nup_diode pull_up_gate pull_up_gate vdd vdd pmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ mirror input, 1:1
Nup_copy single pull_up_gate vdd vdd pmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ mirrored rise
Ndown_direct single inn vss vss nmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ direct fall, matches Nsense_up
Nsense_down pull_down_gate inp vdd vdd pmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ complement of Nsense_up
Ndown_diode pull_down_gate pull_down_gate vss vss nmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ mirror input, 1:1
Ndown_copy single pull_down_gate vss vss nmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ mirrored fall
Nup_direct single inn vdd vdd pmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ direct rise, matches Nsense_down

* Drivers
Ndrive1_up single_b single vdd vdd pmos_lvt nfin=5 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(5),1)} $ 5:4 centres duty at tt with the 20 fF load
Ndrive1_down single_b single vss vss nmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} $ fan-out 3 into the last stage
Ndrive2_up out single_b vdd vdd pmos_lvt nfin=15 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(15),1)} $ 21 ps edges (20 to 80%) into 20 fF at tt
Ndrive2_down out single_b vss vss nmos_lvt nfin=12 l=20n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(12),1)} $ 15:12 matches rise and fall

* Wire loads
Cw_pull_up_gate pull_up_gate vss {cwire}
Cw_pull_down_gate pull_down_gate vss {cwire}
Cw_single single vss {cwire}
Cw_single_b single_b vss {cwire}
Cw_out out vss {cwire}
.ends outbuf
