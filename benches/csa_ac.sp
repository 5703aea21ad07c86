csa_ac: loop gain of the csa loop through cf and of the leakage servo loop
.include benches/lib/sensor.spice
.include benches/lib/refs.spice

* supplies, the neighbour on its own
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vnbr vnbr 0 {vdd}

* the leakage is 10 nA for the csa loop and 20 nA for the servo loop
.param ileak = 10n
xrefs vref vthr iref vdd 0 refs
xsens in vref vnbr 0 sensor ileak={ileak}
xbias iref ib_csa ib_krum ib_servo ib_disc ib_dac ib_rep vdd 0 bias
rdac vdd ib_dac 1meg
rrep vdd ib_rep 1meg

* front end with both loops opened by tian probes, 0 V at dc
xcsa gate in out ib_csa vdd 0 csa_core
xkrum in servo out vref hit cal settle ib_krum ib_servo vdd 0 krum_core
rset settle 0 10k
rcal cal 0 10k
xdisc out vthr hit ib_disc vdd 0 disc
cw_in in 0 5f ; wire estimate, pad to csa gate
cw_out out 0 8f ; wire estimate, csa to disc and krum

vcsa_probe in gate dc 0 ac 0
icsa_probe 0 in dc 0 ac 0
vservo_probe servo in dc 0 ac 0
iservo_probe 0 servo dc 0 ac 0

.control
save in gate servo out i(vcsa_probe) i(vservo_probe)

* tian's method: one run with the voltage probe, one with the current probe
alter vcsa_probe acmag=1
ac dec 20 10 10g
let csa_gain = v(out)/(v(in) - 1)
let gain_db = db(mag(csa_gain[0]))
alter vcsa_probe acmag=0
alter icsa_probe acmag=1
ac dec 20 10 10g
alter icsa_probe acmag=0
let csa_loop = -1/(1 - 1/(2*(ac1.i(vcsa_probe)*ac2.v(in) - ac1.v(in)*ac2.i(vcsa_probe)) + ac1.v(in) + ac2.i(vcsa_probe)))

* a changed leakage needs a new operating point
alterparam ileak = 20n
reset
alter vservo_probe acmag=1
ac dec 20 0.01 1g
alter vservo_probe acmag=0
alter iservo_probe acmag=1
ac dec 20 0.01 1g
let servo_loop = -1/(1 - 1/(2*(ac3.i(vservo_probe)*ac4.v(servo) - ac3.v(servo)*ac4.i(vservo_probe)) + ac3.v(servo) + ac4.i(vservo_probe)))

* phase margin at the last fall of the magnitude through one
setplot ac2
let csa_mag = mag(csa_loop)
let csa_phase = 180/pi*cph(csa_loop)
let fc_csa = -1
let pm_deg = -1000
meas ac fc_csa when csa_mag=1 fall=last
meas ac csa_phase_c find csa_phase at=fc_csa
* cph can start a branch 360 deg away, so the phase is taken into (-360, 0]
let pm_deg = 180 + csa_phase_c - 360*ceil(csa_phase_c/360)

setplot ac4
let servo_mag = mag(servo_loop)
let servo_phase = 180/pi*cph(servo_loop)
let fc_servo = -1
let leak_pm_deg = -1000
meas ac fc_servo when servo_mag=1 fall=last
meas ac servo_phase_c find servo_phase at=fc_servo
let leak_pm_deg = 180 + servo_phase_c - 360*ceil(servo_phase_c/360)

if ac2.fc_csa > 0
  print ac2.pm_deg
  print ac1.gain_db
end
if ac4.fc_servo > 0
  print ac4.leak_pm_deg
end
.endc
.end
