* boctrim channel
.subckt channel in out hit code4 code3 code2 code1 code0 cal settle vref vthr iref vdd vss
xcore in in in out hit code4 code3 code2 code1 code0 cal settle vref vthr iref
+ vdd vdd vdd vdd vdd vdd vss channel_core
.ends channel

* The CSA gate and the servo output have their own pins so that csa_ac can break both loops,
* and every block has its own supply pin so that power can meter it.
.subckt channel_core gate in servo out hit code4 code3 code2 code1 code0 cal settle vref vthr iref
+ vdd_bias vdd_csa vdd_krum vdd_dac vdd_rep vdd_disc vss

xbias iref ib_csa ib_krum ib_servo ib_disc ib_dac ib_rep vdd_bias vss bias

* front end
xcsa gate in out ib_csa vdd_csa vss csa
xkrum in servo out vref hit cal settle ib_krum ib_servo vdd_krum vss krum

* threshold
xdac sum code4 code3 code2 code1 code0 ib_dac vdd_dac vss trimdac
xrep vref vthr cal sum vth ib_rep vdd_rep vss replica
xdisc out vth hit ib_disc vdd_disc vss disc

* wire estimates between blocks
cw_in in vss 5f ; wire estimate, pad to csa gate
cw_out out vss 8f ; wire estimate, csa to disc and krum
cw_vth vth vss 6f ; wire estimate, replica to disc
cw_sum sum vss 4f ; wire estimate, dac to replica
cw_hit_in hit in 10a ; coupling estimate, hit runs to the servo hold beside in
.ends channel_core
