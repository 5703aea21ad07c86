* the input gate has its own pin so that csa_ac can break the loop there
.subckt csa gate in out ib_csa vdd vss

* input and cascode
xm_in n_casc gate vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.25 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; weak inversion at 12 uA, less gate capacitance
xm_casn out vcasn_f n_casc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; gain, small drain cap

* load
xm_casp out ib_csa n_load vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; gate on the port
xm_load n_load vbp_f vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=2 ad=4.21 as=4.21 pd=29.6 ps=29.6 ; strong inversion, low gm

* bias, the port diode also sets the pmos cascode gate
xm_port ib_csa ib_csa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; vsg near 1.1 v
xm_mir vcasn ib_csa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of port
xm_casn_ref vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, sets vcasn
xm_load_mir vbp vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies vcasn branch
xm_load_ref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load over 40

* bias filters
* The load gate sits only about 0.25 V above the threshold of an nfet, so its capacitor
* is a pfet to vdd, which stays inverted. Each line has a poly resistor ahead of its
* capacitor, so the diode noise is filtered near 50 kHz rather than at the diode's own gm.
xr_vcasn vcasn vcasn_f vss sky130_fd_pr__res_high_po w=0.35 l=500 ; about 0.5 Mohm
xc_vcasn vss vcasn_f vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; about 0.5 pF
xr_vbp vbp vbp_f vss sky130_fd_pr__res_high_po w=0.35 l=500 ; about 0.5 Mohm
xc_vbp vdd vbp_f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; about 3 pF

* feedback capacitor, 10 fF
xc_f out in sky130_fd_pr__cap_mim_m3_1 w=2.085 l=2.085 ; 10 ff feedback, sets q/cf

* output load
* The rise is slowed towards the pair's return for less series noise. The load sits behind
* a resistor because the discriminator's input pair, whose common source lags, puts a
* negative conductance on OUT near the loop's crossover. The resistor gives back a positive
* one. It is high-sheet poly because res_high_po of the same value puts about 40 fF of its
* own on OUT.
xr_out1 out out_r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=44 ; four of 0.33 mohm, 1.3 mohm in all
xr_out2 out_r1 out_r2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=44 ; as xr_out1
xr_out3 out_r2 out_r3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=44 ; as xr_out1
xr_out4 out_r3 out_rc vss sky130_fd_pr__res_xhigh_po w=0.35 l=44 ; as xr_out1
xc_out out_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; about 80 ff

.ends csa
