* bench sensor fixture
.subckt sensor in vref vdd vss ileak=10n

cdet in vss 300f

* the leakage is a transistor for its shot noise, and carries nothing at ileak=0
ileak_ref vdd leak_gate {ileak}
xmleak_ref leak_gate leak_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak inversion
xmleak in leak_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak inversion
* the gate capacitor filters the reference noise, so only the leakage device's own shot noise reaches in
cleak_gate leak_gate vss 10p

ccouple in nb_in 100f

* neighbour front end with its own bias and detector, settle held low
cnb_det nb_in vss 300f
xnb_csa nb_in nb_out nb_ib_csa vdd vss csa
xnb_krum nb_in nb_out vref vss vss nb_settle nb_ib_krum nb_ib_servo vdd vss krum
xnb_bias nb_iref nb_ib_csa nb_ib_krum nb_ib_servo nb_ib_disc nb_ib_dac nb_ib_rep vdd vss bias
inb_iref vdd nb_iref 1u
rnb_disc vdd nb_ib_disc 1meg
rnb_dac vdd nb_ib_dac 1meg
rnb_rep vdd nb_ib_rep 1meg
* A real neighbour gets the same settle pulse at power-up. Here its own supply
* ramp gives it one through a high-pass, which is low at any operating point.
cnb_settle vdd nb_settle 10p
rnb_settle nb_settle vss 1.7meg
cnb_out nb_out vss 150f ; estimated discriminator load

.ends sensor
