.subckt krum in out vref hit cal settle ib_krum ib_servo vdd vss
xcore in in out vref hit cal settle ib_krum ib_servo vdd vss krum_core
.ends krum

* the servo source has its own pin so that csa_ac can break the servo loop there
.subckt krum_core in servo out vref hit cal settle ib_krum ib_servo vdd vss
xpair in out vref ib_krum vdd vss krum_pair
xservo servo out vref hit cal settle ib_servo vdd vss krum_servo
.ends krum_core

.subckt krum_pair in out vref ib_krum vdd vss

* reference, 40 nA from the bias in three units
* Every source here is one long device, because a stack of long devices has slow inner
* nodes and its top device then makes the full weak-inversion noise at the signal frequencies.
xmk_port0 ib_krum ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long for low gm and noise
xmk_port1 ib_krum ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk_port2 ib_krum ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck_port ib_krum vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; filters the reference, starts on

* discharge source, 15 nA into in, gate line filtered
xrk_dis ib_krum g_dis vss sky130_fd_pr__res_high_po w=0.35 l=1000 ; about 1 Mohm
xck_dis vdd g_dis vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.8 pF to vdd
xmk_dis in g_dis vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a unit shortened for 15 nA

* tail, 40 nA, low saturation voltage
* The reference diode works through a replica of the pair, so its drain sits at the
* common source and the tail copies it without the drain-voltage error of weak inversion.
xmk_tref0 n_tail ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the reference
xmk_tref1 n_tail ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk_tref2 n_tail ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk_tdiode k_rep n_tail vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to the tail
xmk_trep n_tail vref k_rep k_rep sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; both pair halves, own p-well
xmk_tail k_src n_tail vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion, vdsat near 0.1 v
xck_tail vdd n_tail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.8 pF to vdd, starts on

* pair in an isolated p-well, bodies on the common source
xmk_ref in vref k_src k_src sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 30 um2, short for a fast return
xmk_out d_out out k_src k_src sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 30 um2, short for a fast return
cw_well k_src vss 10f ; estimate, p-well to deep n-well

* out-side cascode, holds d_out at the level of in, so the pair splits evenly
xmk_cout vdd v_cas d_out vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as its replica
xmk_cfeed0 v_cas ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 27 nA
xmk_cfeed1 v_cas ib_krum vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk_crep v_cas v_cas lvl vss sky130_fd_pr__nfet_01v8 w=1.33 l=1 ad=0.386 as=0.386 pd=3.24 ps=3.24 ; density of the cascode
xmk_lvl lvl lvl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; vgs near the csa input
xck_cas vss v_cas vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 0.2 pF
.ends krum_pair

.subckt krum_servo servo out vref hit cal settle ib_servo vdd vss

* servo reference, 20 nA units
xms_port0 ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_port1 ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_port2 ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_port3 ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_port4 ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xms_max0 s_lim ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; full scale at power-up
xms_max1 s_lim ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; full scale at power-up
xms_max2 s_lim ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; full scale at power-up
xms_nref n_ref ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit

* nmos reference, 5 nA units
xms_nd0 n_ref n_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xms_nd1 n_ref n_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xms_nd2 n_ref n_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xms_nd3 n_ref n_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xms_ped servo n_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 nA pedestal

* slow transconductor, pmos pair so that out may rise to vdd, tail bounded for the hit
xms_t0 o_src ib_servo o_t1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; stack for 2.6 nA
xms_t1 o_t1 ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; stack for 2.6 nA
xms_pref o_ld vref o_src o_well sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quiet well, small load on out
xms_pout v_hold out o_src o_well sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quiet well, small load on out

* The pair bodies sit on a well node that a follower from vref holds near o_src. With the
* bodies on o_src, the gate-to-body capacitance of the out device pushed a hit's rising
* edge through the mirror into the hold node (44 mV, 7 nA of drift within 1 us).
xms_well o_well vref vss o_well sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; wide, so o_well sits near o_src
xms_wfeed o_well ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 nA
xcs_well o_well vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 0.1 pF

* While settle is high the common source is tied to o_well, so the tail stack sits near its
* working point when out swings low at power-up and needs no slow recovery afterwards.
xms_hold_src o_src settle_n o_well vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch

* The mirror is cascoded because the nfet output conductance in weak inversion
* turns the drain difference between o_ld and v_hold into an offset. Its gates are
* small, because o_ld charges at a few nA after power-up and a larger mirror was still
* moving when the first vote was taken.
xms_cld o_ld v_casn m_ref vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror cascode
xms_clo v_hold v_casn m_out vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror cascode
xms_ld m_ref o_ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate
xms_lo m_out o_ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate
xms_cbias v_casn v_casn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; high vgs, cascode gate
xms_cfeed v_casn ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 nA

* fast transconductor, on the hold node only while settle is high
* It has its own pair and mirror, so the slow one keeps its bias and balance when settle
* falls. The hold switch opens before the tail switch, so the fast mirror dumps its charge
* on its own output and not on the hold node.
xmf_tail f_tail ib_servo vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; about 260 nA
xmf_tsw f_src settle_late_n f_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail switch
xmf_pref f_ld vref f_sref f_src sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small load on out
xmf_pout f_out out f_sout f_src sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small load on out

* degeneration sets the fast loop crossover near 300 kHz and keeps the slew current
xrf_ref f_src f_sref vss sky130_fd_pr__res_high_po w=0.35 l=150 ; about 150 kOhm
xrf_out f_src f_sout vss sky130_fd_pr__res_high_po w=0.35 l=150 ; about 150 kOhm
xmf_cld f_ld v_casn f_mref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; low vgs, mirror headroom
xmf_clo f_out v_casn f_mout vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; low vgs, mirror headroom
xmf_ld f_mref f_ld vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load
xmf_lo f_mout f_ld vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load

* hold switch, transmission gate with half-area dummies on the hold side
xmf_swn f_out settle_p v_hold vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold switch, long for low leakage
xmf_swp f_out settle_n v_hold vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold switch, long for low leakage
xmf_dn v_hold settle_n v_hold vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half-area dummy
xmf_dp v_hold settle_p v_hold vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half-area dummy

* hold capacitor to vss, so the servo starts on
xch_hold v_hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; about 0.6 pF

* anti-windup clamp, settle only
* A replica of the servo source at about 80 nA sets v_clamp, and the clamp follower keeps
* the hold node from falling far below it while in charges at power-up. Without it the
* hold node ran to vss and in overshot when out came into range.
xmc_rep0 c_gate v_clamp c_rep1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; servo source replica
xmc_rep1 c_rep1 v_clamp c_rep_src vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; servo source replica
xmc_rep_sw c_rep_src settle_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica off after settling
xmc_diode c_gate c_gate v_clamp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower replica
xmc_feed_sw c_feed settle_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off after settling
xmc_feed0 c_ref ib_servo c_feed vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 nA
xmc_feed1 c_ref ib_servo c_feed vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 nA
xmc_feed2 c_ref ib_servo c_feed vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 nA
xmc_feed3 c_ref ib_servo c_feed vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 nA
xmc_nd c_ref c_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate, fast start
xmc_sink v_clamp c_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 80 nA
xmc_off c_gate settle_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp off after settling
xmc_clamp vdd c_gate v_hold vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, little leakage near balance

* servo source, strong inversion for low noise, limited to 60 nA
xms_src0 servo v_hold n_src1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, small gate
xms_src1 n_src1 v_hold s_lim vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; strong inversion, small gate

* settle buffers, the tail switch follows through a slow inverter
xms_inv0p settle_n settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xms_inv0n settle_n settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_inv1p settle_p settle_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xms_inv1n settle_p settle_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xms_inv2p settle_late_n settle_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; slow edge
xms_inv2n settle_late_n settle_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; slow edge
xms_delay settle_late_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 50 fF, sets the delay
.ends krum_servo
