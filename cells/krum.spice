* the servo source has its own pin so that csa_ac can break the servo loop there
.subckt krum in servo out vref hit cal settle ib_krum ib_servo vdd vss
xpair in out vref ib_krum vdd vss krum_pair
xservo servo out vref hit cal settle ib_servo vdd vss krum_servo
.ends krum

.subckt krum_pair in out vref ib_krum vdd vss

* reference, 40 nA from the bias in three units
* Every source here is one long device, because a stack of long devices has slow inner
* nodes and its top device then makes the full weak-inversion noise at the signal frequencies.
xmk_port0 ib_krum ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long for low gm and noise
xmk_port1 ib_krum ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xmk_port0
xmk_port2 ib_krum ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xmk_port0

* discharge source, 15 nA into in, gate line filtered
xrk_dis ib_krum g_dis vss sky130_fd_pr__res_high_po w=0.35 l=1000 ; about 1 Mohm
xck_port ib_krum vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; filters the reference, starts on
xck_dis vdd g_dis vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.8 pF to vdd
xmk_dis in g_dis vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a unit shortened for 15 nA

* tail, 40 nA, low saturation voltage
* The reference diode works through a replica of the pair, so its drain sits at the
* common source and the tail copies it without the drain-voltage error of weak inversion.
xmk_tref0 n_tail ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=19.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 4% shorter than the port, centres tot of 20 fc
xmk_tref1 n_tail ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=19.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xmk_tref0
xmk_tref2 n_tail ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=19.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xmk_tref0
xmk_tdiode k_rep n_tail vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to the tail
xmk_trep n_tail vref k_rep k_rep sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; both pair halves, own p-well
xmk_tail k_src n_tail vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion, vdsat near 0.1 v
xck_tail vdd n_tail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.8 pF to vdd, starts on

* pair in an isolated p-well, bodies on the common source
* The pair is small because k_src must follow OUT down at I_dis/Cf = 2 mV/ns on the 40 nA
* tail after a hit. Larger devices put their gate-to-body capacitance from VREF on k_src, and
* 30 um2 devices left OUT 170 mV below its baseline after a 10 fC hit.
xmk_ref in vref k_src k_src sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um2, k_src follows out
xmk_out d_out out k_src k_src sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xmk_ref
cw_well k_src vss 1f ; estimate, p-well to deep n-well
xck_lead out k_src sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; about 8 ff, k_src follows out without lag

* out-side cascode, holds d_out at the level of in, so the pair splits evenly
xmk_cout vdd v_cas d_out vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as its replica
xmk_cfeed0 v_cas ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 27 nA
xmk_cfeed1 v_cas ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xmk_cfeed0
xmk_crep v_cas v_cas lvl vss sky130_fd_pr__nfet_01v8 w=1.33 l=1 ad=0.386 as=0.386 pd=3.24 ps=3.24 ; density of the cascode
xmk_lvl lvl lvl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; vgs near the csa input
xck_cas vss v_cas vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 0.2 pF
.ends krum_pair

.subckt krum_servo servo out vref hit cal settle ib_servo vdd vss

* reference, 20 nA units
xms_port0 ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_port1 ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_port2 ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_port3 ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_port4 ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_nfeed n_ref ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_nd n_ref n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gates, fast start

* input low-pass, a pass device in weak inversion
* The pass device is the filter resistor (about 1.3 Mohm) and also limits the current into
* v_filt to about 20 nA, so a hit moves v_filt by well under a millivolt before hit rises.
xms_pass out v_gate v_filt vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the replica, little dibl
xcs_filt v_filt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pf, 0.4 us with the pair gate
xms_rfeed v_bias ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_rep v_bias v_bias vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; replica of the pass device
xms_rsink vref n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; returns the replica current
xcs_bias v_bias vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 0.1 pf, charge for the pass gate

* pass gate: v_bias to track, vss to hold, vdd while settle is high
xms_gb v_gate track_n v_bias vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch
xms_gd v_gate settle_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch
xms_gz v_gate hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch

* transconductor tail, 120 nA in every mode
* The tail is never switched. A tail raised while settle was high moved the mirror node
* by 0.1 V when it fell, and that charge kicked v_hold by about 60 mV.
xms_tail0 pair_src n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the diode
xms_tail1 pair_src n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the diode
xms_tail2 pair_src n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the diode
xms_tail3 pair_src n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the diode
xms_tail4 pair_src n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the diode
xms_tail5 pair_src n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the diode

* transconductor, nmos pair in its own p-well
xms_pin v_hold v_filt pair_src pair_src sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 40 um2 for offset, weak inversion
xms_pref m_diode vref pair_src pair_src sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 40 um2 for offset, weak inversion
xms_ld m_diode m_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 40 um2 for offset
xms_lo v_hold m_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 40 um2 for offset

* hold capacitor to vdd with a zero resistor
* The resistor adds phase lead at the crossover and lets v_hold step at once when out
* crosses vref at power-up.
xrh_zero v_hold v_cap vss sky130_fd_pr__res_high_po w=0.35 l=1500 ; 1.5 mohm, lead near the crossover
xch_hold v_cap vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; about 0.5 pf, 1 to 2 us loop

* servo source, limited to 40 nA
xms_max0 s_lim ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_max1 s_lim ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
* Ten short segments rather than one long device: the internal nodes of longer segments
* raised the stack's noise above 1 MHz to 0.6 to 1.2 of 2qI.
xms_src0 src1 v_hold s_lim vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, 30 um in all
xms_src1 src2 v_hold src1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, 30 um in all
xms_src2 src3 v_hold src2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, 30 um in all
xms_src3 src4 v_hold src3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, 30 um in all
xms_src4 src5 v_hold src4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, 30 um in all
xms_src5 src6 v_hold src5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, 30 um in all
xms_src6 src7 v_hold src6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, 30 um in all
xms_src7 src8 v_hold src7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, 30 um in all
xms_src8 src9 v_hold src8 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, 30 um in all
xms_src9 servo v_hold src9 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, 30 um in all

* settle only: start-up injector
* A 1:128 width ratio steers this pair to the vref side, so it drives its 200 nA straight
* into in only while out is far above vref at power-up and is idle near balance.
xms_jtail0 inj_t n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_jtail1 inj_t n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_jtail2 inj_t n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_jtail3 inj_t n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_jtail4 inj_t n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_jtail5 inj_t n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_jtail6 inj_t n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_jtail7 inj_t n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_jtail8 inj_t n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_jtail9 inj_t n_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_jsw inj_src settle_b inj_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xms_jin inj_g v_filt inj_src vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; narrow side
xms_jref0 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref1 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref2 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref3 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref4 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref5 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref6 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref7 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref8 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref9 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref10 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref11 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref12 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref13 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref14 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jref15 vdd vref inj_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide side
xms_jd inj_g inj_g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate, fast
xms_jout servo inj_g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small drain on in
xms_joff inj_g settle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the output off

* hold timer, about 2.5 us, so that a stuck hit cannot freeze the servo
xms_tfeed t_feed ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_tsw t_cap hit_n t_feed vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch
xms_tclr t_cap hit_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch
* The feed's current is dumped while hit is low. Without the dump its drain swung by about 0.9 V
* at each hit edge and kicked the ib_servo gate line through its gate-drain capacitance.
xms_tdump t_feed hit_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch
xct_timer t_cap vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 60 ff
xms_tmp timeout_n t_cap vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; slow input, longer
xms_tmn timeout_n t_cap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; slow input, longer
xms_tbp timeout timeout_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xms_tbn timeout timeout_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* hit stretched by about 0.5 us (20 nA on about 10 fF), so the servo does not take in the
* return of out after a hit
xms_sp stretch hit_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast rise
xms_sn stretch n_str vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 nA, slow fall
* The sink has a diode of its own. On n_ref, the full swing of its drain kicked the tail of the
* transconductor at every hit edge, even during calibration with the hold off.
xms_sfeed n_str ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_sd n_str n_str vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xms_nd
xcs_stretch stretch vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; about 10 ff with the gates
xms_stp stretch_n stretch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xms_stn stretch_n stretch vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* hold is the stretched hit and not (cal or settle or timeout)
* Every gate on the hit path is short, because each nanosecond before the hold costs about
* 1 mV.us of filter input during a 20 fC hit.
xms_hip hit_n hit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xms_hin hit_n hit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_hp0 hold_p0 stretch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four in series
xms_hp1 hold_p1 cal hold_p0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four in series
xms_hp2 hold_p2 settle hold_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four in series
xms_hp3 hold timeout hold_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four in series
xms_hn0 hold stretch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_hn1 hold cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_hn2 hold settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_hn3 hold timeout vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_tp0 track_p0 hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xms_tp1 track settle track_p0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xms_tn0 track hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_tn1 track settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_tip track_n track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xms_tin track_n track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_sip settle_n settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xms_sin settle_n settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_sbp settle_b settle_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xms_sbn settle_b settle_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
.ends krum_servo
