* sensor leakage, a noiseless dc current with exactly its shot noise 2qI
* A resistor of 2kT/(qI) makes 4kT/R = 2qI, and a cccs copies its short-circuit current into in.
* Its value follows the absolute temperature through tc1, so the noise stays 2qI at every corner.
* A kit transistor is no such source: in weak inversion its model gives 1.6 to 1.9 times 2qI.
.subckt leakage in vss ileak=10n
ileak_dc in vss {ileak}
rshot shot vss shot_resistor r={2*1.380649e-23*300.15/(1.602176634e-19*max(ileak, 1e-15))}
vshot shot vss 0
fshot in vss vshot 1
.model shot_resistor r tnom=27 tc1={1/300.15}
.ends leakage

* bench sensor fixture
.subckt sensor in vref vdd vss ileak=10n

cdet in vss 300f

xleak in vss leakage ileak={ileak}

ccouple in nb_in 100f

* neighbour front end with its own bias and detector, settle held low
cnb_det nb_in vss 300f
xnb_csa nb_in nb_in nb_out nb_ib_csa vdd vss csa
xnb_krum nb_in nb_in nb_out vref vss vss nb_settle nb_ib_krum nb_ib_servo vdd vss krum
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
