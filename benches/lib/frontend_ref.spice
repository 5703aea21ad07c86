* settled reference front end: same bias, csa and krum on a steady supply, settle low
.subckt frontend_ref out_ref vss ileak=20n vdd_v=1.8 vref_v=0.6
vref_supply vdd_ref vss {vdd_v}
vref_ref vref vss {vref_v}
iref_ref vdd_ref iref_r 1u
xbias_ref iref_r ib_csa ib_krum ib_servo ib_disc ib_dac ib_rep vdd_ref vss bias
xcsa_ref in_ref out_ref ib_csa vdd_ref vss csa
xkrum_ref in_ref out_ref vref vss vss settle_ref ib_krum ib_servo vdd_ref vss krum
rsettle_ref settle_ref vss 10k
cdet_ref in_ref vss 400f
ileak_src vdd_ref leak_gate {ileak}
xmleak_ref leak_gate leak_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak inversion, as the sensor fixture
xmleak in_ref leak_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak inversion, as the sensor fixture
cleak_gate leak_gate vss 10p
rdisc vdd_ref ib_disc 1meg
rdac vdd_ref ib_dac 1meg
rrep vdd_ref ib_rep 1meg
.ends frontend_ref
