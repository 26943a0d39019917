* At ff (-40 C, 0.735 V) the settling run's detector, pump, filter and bias, started from the loop bench's power-up state on an integer channel, stop with "timestep too small" under trap (at 5.4 ns when this deck was made, at 1.61 ns on the netlists of 903c441, at 5.47 ns once the ring reference took its hot and supply sinks, where ngspice ignores the .ic lines of the removed xbias.pwarm nodes and starts the new ones from 0 V, and still at 5.47 ns once the detector took its hold input, tied low here with its two new nodes started at their idle levels; run from this folder after make kit)
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp -40
.param vdd=0.735
.param res_scale=0.8
.param cap_scale=0.8
.param cwire=1.5e-16
.param sigma_vt=0.015
.include ../../../analog/pfd.sp
.include ../../../analog/chargepump.sp
.include ../../../analog/loopfilter.sp
.include ../../../analog/bias.sp
.include ../../../build/kit/cells.sp
.param mismatch=0
.option rshunt=1e12

.include ../../../benches/behavioural/oscillator_divider.sp
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 {vdd}
Vicp4 icp4 0 0
Vctrim0 ctrim0 0 {vdd}
Vctrim1 ctrim1 0 0
Vctrim2 ctrim2 0 {vdd}
Vctrim3 ctrim3 0 {vdd}
Vvsel0 vsel0 0 {vdd}
Vvsel1 vsel1 0 0
Vvsel2 vsel2 0 0
Vpreset preset 0 0
Vforce force 0 0
Vpfd_hold pfd_hold 0 0
Vband0 band0 0 0
Vband1 band1 0 {vdd}
Vband2 band2 0 {vdd}
Vband3 band3 0 0

Vref_source ref_source 0 PULSE(0 {vdd} 1.676433e-09 6.000e-11 6.000e-11 1.900000e-10 4.000000e-09)
Rref_source ref_source ref_a 1k
Cref_source ref_a 0 5f
Xref_inverter 0 vdd_bench ref_a ref_b INVx1_ASAP7_75t_R
Xref_driver 0 vdd_bench ref_b ref INVx2_ASAP7_75t_R

Xpfd ref div pfd_hold up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb preset force icp0 icp1 icp2 icp3 icp4 nbias pbias vpre cpout vdd 0 chargepump
Xfilter cpout vctrl ctrim0 ctrim1 ctrim2 ctrim3 vdd 0 loopfilter
Xbias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd 0 bias
Xoscillator vctrl p0 p1 p2 p3 div_source vdd 0 oscillator_divider
+ f0=4.634625000e+09 v0=0.312456 k1=4.209667e+09 k2=8.891239e+08 k3=-7.071070e+09 lead=0.535210
+ high=2 start=5.000000e-10

Cp0_load p0 0 1f
Cp1_load p1 0 1f
Cp2_load p2 0 1f
Cp3_load p3 0 1f
Vp0 p0 0 0
Vp1 p1 0 {vdd}
Vp2 p2 0 0
Vp3 p3 0 0

Rdiv_source div_source div_a 1k
Cdiv_source div_a 0 5f
Xdiv_inverter 0 vdd_bench div_a div_b INVx1_ASAP7_75t_R
Xdiv_driver 0 vdd_bench div_b div INVx2_ASAP7_75t_R


Bstep_distance step_distance 0 V=min(max(6.366198e-10*acos(cos(1.570796e+09*(time - 1.856433e-09))) - 2.500e-10, 0) + max(1.506433e-09 - time, 0), v(xoscillator.distance) + max(5.000000e-10 - time, 0))
Bstep_phase 0 step_phase I={1p/(2.2059e-11 + 1.0*v(step_distance))}
Cstep_phase step_phase 0 1p
Bstep_pilot step_pilot 0 V={sin(6.2831853*v(step_phase))}
Cstep_pilot step_pilot 0 1p

Bhold_vctrl vctrl 0 I={1.0e-03*(v(vctrl) - 0.312456)*0.5*(1 - tanh((time - 5.000000e-10)/5.0e-11))}
Bhold_cpout cpout 0 I={1.0e-03*(v(cpout) - 0.312456)*0.5*(1 - tanh((time - 5.000000e-10)/5.0e-11))}
Bhold_xfilter_c1top xfilter.c1top 0 I={1.0e-03*(v(xfilter.c1top) - 0.312456)*0.5*(1 - tanh((time - 5.000000e-10)/5.0e-11))}

.ic v(cpout)=0.312456117
.ic v(ctrim0)=0.735
.ic v(ctrim1)=0
.ic v(ctrim2)=0.735
.ic v(ctrim3)=0.735
.ic v(dn)=2.66465123e-09
.ic v(dnb)=0.734999545
.ic v(force)=0
.ic v(icp0)=0
.ic v(icp1)=0
.ic v(icp2)=0
.ic v(icp3)=0.735
.ic v(icp4)=0
.ic v(nbias)=0.383094023
.ic v(nring)=0.350886098
.ic v(pbias)=0.30689669
.ic v(preset)=0
.ic v(ref)=2.35119937e-09
.ic v(ref_a)=1.07960861e-09
.ic v(ref_b)=0.734993429
.ic v(ref_source)=0
.ic v(up)=1.48767517e-08
.ic v(upb)=0.734999546
.ic v(vctrl)=0.312456117
.ic v(vdd)=0.735
.ic v(vdd_bench)=0.735
.ic v(vdd_div)=0
.ic v(vdd_ring)=0
.ic v(vpre)=0.256464486
.ic v(vsel0)=0.735
.ic v(vsel1)=0
.ic v(vsel2)=0
.ic v(xbias.master_src)=0.634152526
.ic v(xbias.nbias_foot)=0.0796390809
.ic v(xbias.nbias_src)=0.635446041
.ic v(xbias.ncopy_foot)=0.16339047
.ic v(xbias.ncore)=0.165444772
.ic v(xbias.ndeg)=0.0587153401
.ic v(xbias.ndeg_1)=0.0389345032
.ic v(xbias.ndeg_2)=0.0193701881
.ic v(xbias.nmaster)=0.371058953
.ic v(xbias.nmaster_foot)=0.164827319
.ic v(xbias.nnbias_1)=0.125370452
.ic v(xbias.nnbias_2)=0.104279256
.ic v(xbias.nnbias_3)=0.090455035
.ic v(xbias.nvref_1)=0.0592282566
.ic v(xbias.nvref_2)=0.0326971412
.ic v(xbias.nvref_3)=0.0145673499
.ic v(xbias.ota_load)=0.351147581
.ic v(xbias.ota_src_a)=0.671431285
.ic v(xbias.ota_src_b)=0.670836783
.ic v(xbias.ota_tail)=0.138923824
.ic v(xbias.pair0)=0.256465164
.ic v(xbias.pair1)=0.328483726
.ic v(xbias.pair2)=0.400502643
.ic v(xbias.pair3)=0.472524494
.ic v(xbias.pass_src)=0.63550816
.ic v(xbias.pcore)=0.338637789
.ic v(xbias.pcore_a_1)=0.721411051
.ic v(xbias.pcore_a_2)=0.704308768
.ic v(xbias.pcore_a_3)=0.678987475
.ic v(xbias.pcore_b_1)=0.721223103
.ic v(xbias.pcore_b_2)=0.703808421
.ic v(xbias.pcore_b_3)=0.677673247
.ic v(xbias.pnbias_1)=0.590868636
.ic v(xbias.pnbias_2)=0.611353804
.ic v(xbias.pnbias_3)=0.624877302
.ic v(xbias.ppass_1)=0.591101537
.ic v(xbias.ppass_2)=0.611476115
.ic v(xbias.ppass_3)=0.624960629
.ic v(xbias.preg)=0.269884425
.ic v(xbias.pring_1)=0.721425244
.ic v(xbias.pring_2)=0.704346422
.ic v(xbias.pring_3)=0.679085071
.ic v(xbias.pvref_1)=0.721489103
.ic v(xbias.pvref_2)=0.704515847
.ic v(xbias.pvref_3)=0.679522589
.ic v(xbias.pwarm)=0.445351261
.ic v(xbias.pwarm_1)=0.728495701
.ic v(xbias.pwarm_2)=0.719438812
.ic v(xbias.pwarm_3)=0.703822816
.ic v(xbias.pwarm_out_1)=0.728400404
.ic v(xbias.pwarm_out_2)=0.719153388
.ic v(xbias.pwarm_out_3)=0.702918065
.ic v(xbias.quad0)=0.256464712
.ic v(xbias.quad1)=0.400502277
.ic v(xbias.start_1)=0.704155424
.ic v(xbias.startup)=0.0150660633
.ic v(xbias.tap0)=0.220457666
.ic v(xbias.tap1)=0.256465842
.ic v(xbias.tap2)=0.292474866
.ic v(xbias.tap3)=0.328484012
.ic v(xbias.tap4)=0.364493615
.ic v(xbias.tap5)=0.400503372
.ic v(xbias.tap6)=0.436514086
.ic v(xbias.tap7)=0.472524986
.ic v(xbias.vref)=0.404078779
.ic v(xbias.vres)=0.402928888
.ic v(xbias.vsel0b)=5.85095036e-08
.ic v(xbias.vsel1b)=0.734998505
.ic v(xbias.vsel2b)=0.734998509
.ic v(xfilter.b1_0)=1.66513348e-09
.ic v(xfilter.b1_1)=-4.52231699e-08
.ic v(xfilter.b1_2)=1.66510611e-09
.ic v(xfilter.b1_3)=1.66511976e-09
.ic v(xfilter.b2_0)=1.66693895e-09
.ic v(xfilter.b2_1)=-1.27037315e-07
.ic v(xfilter.b2_2)=1.66704021e-09
.ic v(xfilter.b2_3)=1.66703434e-09
.ic v(xfilter.b3_0)=1.66584514e-09
.ic v(xfilter.b3_1)=-4.60942104e-08
.ic v(xfilter.b3_2)=1.66588498e-09
.ic v(xfilter.b3_3)=1.66589333e-09
.ic v(xfilter.c1top)=0.312456117
.ic v(xpfd.da)=0.734996152
.ic v(xpfd.da_top)=0.734997454
.ic v(xpfd.db)=0.734997266
.ic v(xpfd.db_stack)=0.606775172
.ic v(xpfd.dh)=1.71180254e-08
.ic v(xpfd.dh_stack)=1.63827903e-08
.ic v(xpfd.dhb)=0.734999343
.ic v(xpfd.dt)=2.25178683e-08
.ic v(xpfd.holdb)=0.735
.ic v(xpfd.rd1)=3.63240167e-09
.ic v(xpfd.rd2)=0.734998505
.ic v(xpfd.rst)=3.4866082e-09
.ic v(xpfd.rst_stack)=0
.ic v(xpfd.rstn)=0.734999575
.ic v(xpfd.rstn_stack)=0.00132455098
.ic v(xpfd.ua)=0.734996202
.ic v(xpfd.ua_top)=0.734997505
.ic v(xpfd.ub)=0.734997327
.ic v(xpfd.ub_stack)=0.606913642
.ic v(xpfd.uh)=2.33219908e-08
.ic v(xpfd.uh_stack)=2.4118223e-08
.ic v(xpfd.uhb)=0.734999344
.ic v(xpfd.ut)=2.87201562e-08
.ic v(xpump.buffer_dm)=0.437337427
.ic v(xpump.buffer_dp)=0.390530888
.ic v(xpump.buffer_em)=0.262980902
.ic v(xpump.buffer_ep)=0.299946804
.ic v(xpump.buffer_tail_n_1)=0.0916948853
.ic v(xpump.buffer_tail_n_2)=0.0822579938
.ic v(xpump.buffer_tail_n_3)=0.0741808731
.ic v(xpump.buffer_tail_n_foot)=0.0670274834
.ic v(xpump.buffer_tn)=0.103377476
.ic v(xpump.buffer_tp)=0.552358538
.ic v(xpump.dummy)=0.31311303
.ic v(xpump.forceb)=0.73499851
.ic v(xpump.gn0)=1.4893809e-08
.ic v(xpump.gn1)=2.48380089e-08
.ic v(xpump.gn2)=4.98318904e-08
.ic v(xpump.gn3)=0.383092419
.ic v(xpump.gn4)=2.25016594e-07
.ic v(xpump.gp0)=0.734998034
.ic v(xpump.gp1)=0.734997379
.ic v(xpump.gp2)=0.734996492
.ic v(xpump.gp3)=0.260569457
.ic v(xpump.gp4)=0.73499507
.ic v(xpump.icpb0)=0.734998509
.ic v(xpump.icpb1)=0.734998511
.ic v(xpump.icpb2)=0.73499851
.ic v(xpump.icpb3)=2.16774883e-09
.ic v(xpump.icpb4)=0.73499851
.ic v(xpump.match_dm)=0.467241501
.ic v(xpump.match_dp)=0.433245783
.ic v(xpump.match_em)=0.235090849
.ic v(xpump.match_ep)=0.265628757
.ic v(xpump.match_tail_n_1)=0.102090203
.ic v(xpump.match_tail_n_2)=0.0899670062
.ic v(xpump.match_tail_n_3)=0.0802011155
.ic v(xpump.match_tail_n_foot)=0.0718510283
.ic v(xpump.match_tn)=0.119145391
.ic v(xpump.match_tp)=0.529316139
.ic v(xpump.pctl)=0.260569768
.ic v(xpump.presetb)=0.734998513
.ic v(xpump.rep_n)=0.295349841
.ic v(xpump.rep_p)=0.336479289
.ic v(xpump.rep_sink_1)=0.12442478
.ic v(xpump.rep_sink_2)=0.103794325
.ic v(xpump.rep_sink_3)=0.090130672
.ic v(xpump.rep_sink_foot)=0.0794020718
.ic v(xpump.rep_source_1)=0.600700782
.ic v(xpump.rep_source_2)=0.625438558
.ic v(xpump.rep_source_3)=0.642233135
.ic v(xpump.rep_source_foot)=0.655596076
.ic v(xpump.replica)=0.311026978
.ic v(xpump.sink0_1)=0.0112052271
.ic v(xpump.sink0_2)=0.00358162074
.ic v(xpump.sink0_3)=0.00109205377
.ic v(xpump.sink0_foot)=1.3958321e-08
.ic v(xpump.sink1_1)=0.01420478
.ic v(xpump.sink1_2)=0.00520930223
.ic v(xpump.sink1_3)=0.00179367227
.ic v(xpump.sink1_foot)=2.25348857e-08
.ic v(xpump.sink2_1)=0.0166327251
.ic v(xpump.sink2_2)=0.00657428313
.ic v(xpump.sink2_3)=0.00240162126
.ic v(xpump.sink2_foot)=2.97282404e-08
.ic v(xpump.sink3_1)=0.124551433
.ic v(xpump.sink3_2)=0.103859256
.ic v(xpump.sink3_3)=0.0901738917
.ic v(xpump.sink3_foot)=0.0794334675
.ic v(xpump.sink4_1)=0.01924413
.ic v(xpump.sink4_2)=0.00803825067
.ic v(xpump.sink4_3)=0.00305237864
.ic v(xpump.sink4_foot)=3.7192001e-08
.ic v(xpump.source0_1)=0.153487867
.ic v(xpump.source0_2)=0.146236604
.ic v(xpump.source0_3)=0.149140612
.ic v(xpump.source0_foot)=0.73499623
.ic v(xpump.source1_1)=0.277240861
.ic v(xpump.source1_2)=0.271945369
.ic v(xpump.source1_3)=0.274344254
.ic v(xpump.source1_foot)=0.73499811
.ic v(xpump.source2_1)=0.420541923
.ic v(xpump.source2_2)=0.417741671
.ic v(xpump.source2_3)=0.419538287
.ic v(xpump.source2_foot)=0.73499905
.ic v(xpump.source3_1)=0.60065724
.ic v(xpump.source3_2)=0.625415465
.ic v(xpump.source3_3)=0.642217555
.ic v(xpump.source3_foot)=0.655584769
.ic v(xpump.source4_1)=0.628358418
.ic v(xpump.source4_2)=0.627696853
.ic v(xpump.source4_3)=0.629135676
.ic v(xpump.source4_foot)=0.734999758
.ic v(xpump.xn)=0.305182762
.ic v(xpump.xp)=0.332284166
.ic v(xpump.xp_dummy)=0.326185959
.ic v(xref_driver.n_a_1)=0.734993385
.ic v(xref_driver.n_a_3)=0.734993373
.ic v(xref_driver.n_a_4)=0.734993363
.ic v(xref_driver.n_m0_d)=2.25009431e-09
.ic v(xref_driver.n_m0_g)=0.734993374
.ic v(xref_driver.n_m1_d)=2.25009428e-09
.ic v(xref_driver.n_m1_g)=0.73499336
.ic v(xref_driver.n_m2_d)=2.41331359e-09
.ic v(xref_driver.n_m2_g)=0.734993375
.ic v(xref_driver.n_m3_d)=2.41331358e-09
.ic v(xref_driver.n_m3_g)=0.73499336
.ic v(xref_driver.n_y_11)=2.32162163e-09
.ic v(xref_driver.n_y_2)=2.41316405e-09
.ic v(xref_driver.n_y_7)=2.25012588e-09
.ic v(xref_driver.n_y_8)=2.4132916e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.10)=0.734993428
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.12)=0.734993376
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.13)=0.734993376
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.14)=0.734993378
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.15)=0.734993377
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.16)=0.734993376
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.19)=0.734993382
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.21)=0.734993392
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.22)=0.734993374
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.23)=0.734993366
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.26)=0.734993426
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.27)=0.734993421
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.29)=0.734993361
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.32)=0.734993361
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.33)=0.734993361
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.34)=0.734993361
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.5)=0.734993426
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.6)=0.734993428
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.7)=0.734993426
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.8)=0.734993426
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%a.9)=0.734993426
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.1)=2.25030898e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.10)=2.37825971e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.13)=2.25012586e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.16)=2.28995583e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.17)=2.29639614e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.18)=2.30042177e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.19)=2.34523612e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.20)=2.35024525e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.22)=2.36415828e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.24)=2.3855494e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.25)=2.38106363e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.27)=2.41329159e-09
.ic v(xref_driver.x_pm_invx2_asap7_75t_r%y.9)=2.28995583e-09
.ic v(xref_inverter.n_a_3)=1.13589144e-09
.ic v(xref_inverter.n_a_9)=1.07960861e-09
.ic v(xref_inverter.n_m0_d)=0.734993409
.ic v(xref_inverter.n_m0_g)=1.13589003e-09
.ic v(xref_inverter.n_m1_d)=0.734993589
.ic v(xref_inverter.n_m1_g)=1.12868858e-09
.ic v(xref_inverter.n_y_11)=0.734993423
.ic v(xref_inverter.n_y_7)=0.734993409
.ic v(xref_inverter.n_y_8)=0.734993588
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.1)=1.1101957e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.11)=1.1257194e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.12)=1.12382719e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.13)=1.11979441e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.14)=1.12202286e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.15)=1.12306846e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.18)=1.11301529e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.20)=1.10481158e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.23)=1.0806786e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.24)=1.08388855e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.4)=1.07960861e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.5)=1.07960861e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.6)=1.07960861e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.7)=1.07960861e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%a.8)=1.07960861e-09
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.1)=0.734993409
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.10)=0.734993508
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.14)=0.734993415
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.15)=0.734993417
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.16)=0.734993418
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.18)=0.734993433
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.19)=0.734993443
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.2)=0.734993588
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.20)=0.734993477
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.22)=0.734993525
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.23)=0.734993515
.ic v(xref_inverter.x_pm_invx1_asap7_75t_r%y.9)=0.734993415

.ic v(vctrl)=0.312456 v(cpout)=0.312456 v(xfilter.c1top)=0.312456
+ v(xoscillator.phase)=0 v(xoscillator.sigma)=4.5 v(xoscillator.mu)=4.5
+ v(xoscillator.out)=0
.option method=trap noinit norefvalue rshunt=1e10
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
tran 1p 2e-7 0 2.000e-10 uic
rusage all
echo settling_done = 1
.endc
.end
