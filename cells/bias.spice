.subckt bias iref ib_csa ib_krum ib_servo ib_disc ib_dac ib_rep vdd vss

* reference, unit devices of 40 nA, long for matching
xmref_cas iref vcn ref_mid vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 ; wide for low vgs
xmref_start iref iref ref_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, idle once vcn is up
xmref0 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref1 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref2 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref3 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref4 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref5 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref6 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref7 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref8 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref9 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref10 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref11 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref12 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref13 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref14 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref15 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref16 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref17 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref18 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref19 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref20 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref21 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref22 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref23 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching
xmref24 ref_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit, long for matching

* start-up of the unit gate line
* The resistor carries no current once settled, so vgn equals iref and the mirror is exact.
* While the line lags, IREF across it turns on the follower, which charges the 8 pF of unit
* gates from vdd, and the kick lifts vcn so the reference cascode conducts from the start.
xrsplit iref vgn vss sky130_fd_pr__res_high_po w=0.35 l=1000 ; 1 Mohm, follower on at half of iref
xmfollow vdd iref vgn vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long to limit overshoot
xmkick vdd iref vcn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off once iref is below vcn

* ib_krum, 3 by 3 units for 1% spread of I_dis
xmkrum_cas ib_krum vcn krum_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference density
xmkrum00 krum_mid vgn krum_a0 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, three in series
xmkrum01 krum_a0 vgn krum_b0 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, three in series
xmkrum02 krum_b0 vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, three in series
xmkrum10 krum_mid vgn krum_a1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, three in series
xmkrum11 krum_a1 vgn krum_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, three in series
xmkrum12 krum_b1 vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, three in series
xmkrum20 krum_mid vgn krum_a2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, three in series
xmkrum21 krum_a2 vgn krum_b2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, three in series
xmkrum22 krum_b2 vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, three in series

* ib_servo, 2 units and a stack of two for the half unit
xmservo_cas ib_servo vcn servo_mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; reference density
xmservo0 servo_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmservo1 servo_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmservo_s0 servo_mid vgn servo_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na
xmservo_s1 servo_s1 vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na

* ib_dac, 2 units and a stack of two for the half unit
xmdac_cas ib_dac vcn dac_mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; reference density
xmdac0 dac_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmdac1 dac_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmdac_s0 dac_mid vgn dac_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na
xmdac_s1 dac_s1 vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na

* ib_disc, 8 units and a stack of four for the quarter unit
* The drawn discriminator's wiring slowed it by a third at 250 nA, which raised the
* calibrated dispersion, so its unit is 330 nA.
xmdisc_cas ib_disc vcn disc_mid vss sky130_fd_pr__nfet_01v8 w=16.5 l=0.5 ad=4.785 as=4.785 pd=33.58 ps=33.58 ; reference density
xmdisc0 disc_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmdisc1 disc_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmdisc2 disc_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmdisc3 disc_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmdisc4 disc_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmdisc5 disc_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmdisc6 disc_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmdisc7 disc_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmdisc_s0 disc_mid vgn disc_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na
xmdisc_s1 disc_s1 vgn disc_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na
xmdisc_s2 disc_s2 vgn disc_s3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na
xmdisc_s3 disc_s3 vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na

* ib_rep, 6 units and a stack of four for the quarter unit
xmrep_cas ib_rep vcn rep_mid vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 ; reference density
xmrep0 rep_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmrep1 rep_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmrep2 rep_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmrep3 rep_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmrep4 rep_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmrep5 rep_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmrep_s0 rep_mid vgn rep_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na
xmrep_s1 rep_s1 vgn rep_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na
xmrep_s2 rep_s2 vgn rep_s3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na
xmrep_s3 rep_s3 vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na

* ib_csa, 12 units and a stack of two for the half unit
xmcsa_cas ib_csa vcn csa_mid vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; reference density
xmcsa0 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa1 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa2 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa3 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa4 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa5 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa6 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa7 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa8 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa9 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa10 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa11 csa_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcsa_s0 csa_mid vgn csa_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na
xmcsa_s1 csa_s1 vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked unit, a fraction of 40 na

* cascode gate, four units into a pmos mirror and a diode stack
* the stack holds vcn about 0.18 v above the cascode vgs, which sets the drain of every unit
* the mirror and the stack are small so that cg_p and vcn follow within a microsecond
xmcg_sink0 cg_p vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcg_sink1 cg_p vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcg_sink2 cg_p vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcg_sink3 cg_p vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 na unit
xmcg_pdiode0 cg_p cg_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate, fast start
xmcg_pout0 vcn cg_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the diode
xmcg_diode0a vcn vcn cg_n0 vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; density of four l=20 stacks, w=0.42 breaks the ss model
xmcg_diode0b cg_n0 vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmcg_diode0a

* wire estimates
cw_iref iref vss 20f ; wire estimate
cw_vgn vgn vss 20f ; wire estimate
cw_vcn vcn vss 20f ; wire estimate
cw_csa ib_csa vss 10f ; wire estimate
cw_krum ib_krum vss 10f ; wire estimate
cw_servo ib_servo vss 10f ; wire estimate
cw_disc ib_disc vss 10f ; wire estimate
cw_dac ib_dac vss 10f ; wire estimate
cw_rep ib_rep vss 10f ; wire estimate

.ends bias
