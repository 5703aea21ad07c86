* boctrim channel
.subckt channel in out hit code4 code3 code2 code1 code0 cal settle vref vthr iref vdd vss

xbias iref ib_csa ib_krum ib_servo ib_disc ib_dac ib_rep vdd vss bias

* front end
xcsa in out ib_csa vdd vss csa
xkrum in out vref hit cal settle ib_krum ib_servo vdd vss krum

* threshold
xdac sum code4 code3 code2 code1 code0 ib_dac vdd vss trimdac
xrep vref vthr cal sum vth ib_rep vdd vss replica
xdisc out vth hit ib_disc vdd vss disc

* wire estimates between blocks
cw_in in vss 5f ; wire estimate, pad to csa gate
cw_out out vss 8f ; wire estimate, csa to disc and krum
cw_vth vth vss 6f ; wire estimate, replica to disc
cw_sum sum vss 4f ; wire estimate, dac to replica
cw_hit_in hit in 10a ; coupling estimate, hit runs to the servo hold beside in
.ends channel
