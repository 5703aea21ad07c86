csa_ac: loop gain of the csa loop through cf and of the leakage servo loop in both modes
.include cells/channel.spice
.include benches/lib/sensor.spice
.include benches/lib/refs.spice

* supplies, the neighbour on its own
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vnbr vnbr 0 {vdd}

* the leakage is 10 nA for the csa loop, 20 nA and 0 for the servo loop
.param ileak = 10n
xrefs vref vthr iref vdd 0 refs
xsens in vref vnbr 0 sensor ileak={ileak}

* code 16 with cal low, settle from its own source
.param settle_on = 0
vhigh high 0 {vdd}
rc4 high c4 1k
rc3 0 c3 1k
rc2 0 c2 1k
rc1 0 c1 1k
rc0 0 c0 1k
rcal 0 cal 1k
vsettle settle_source 0 {settle_on*vdd}
rsettle settle_source settle 1k

* channel with both loops opened by tian probes, 0 V at dc
xch gate in servo out hit c4 c3 c2 c1 c0 cal settle vref vthr iref vdd vdd vdd vdd vdd vdd 0 channel_core

vcsa_probe in gate dc 0 ac 0
icsa_probe 0 in dc 0 ac 0
vservo_probe servo in dc 0 ac 0
iservo_probe 0 servo dc 0 ac 0

.control
save in gate servo out i(vcsa_probe) i(vservo_probe)

* Vectors made before the first analysis live in the constant plot and
* survive the later ones.
let mode = 0
let servo_margins = vector(3)
let servo_crossovers = vector(3) - 1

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

* phase margin at the last fall of the magnitude through one
* cph can start a branch 360 deg away, so the phase is taken into (-360, 0]
let csa_mag = mag(csa_loop)
let csa_phase = 180/pi*cph(csa_loop)
let fc_csa = -1
let csa_phase_c = 1000
meas ac fc_csa when csa_mag=1 fall=last
meas ac csa_phase_c find csa_phase at=fc_csa
if fc_csa > 0 & csa_phase_c < 1000
  let pm_deg = 180 + csa_phase_c - 360*ceil(csa_phase_c/360)
  print pm_deg
  print ac1.gain_db
end

* servo loop: normal mode at 20 nA, then settle mode at 0 and 20 nA
while mode < 3
  if mode = 0
    alterparam ileak = 20n
  end
  if mode = 1
    alterparam ileak = 0
    alterparam settle_on = 1
  end
  if mode = 2
    alterparam ileak = 20n
  end
  reset
  alter vservo_probe acmag=1
  ac dec 20 0.01 1g
  set voltage_run = "$curplot"
  alter vservo_probe acmag=0
  alter iservo_probe acmag=1
  ac dec 20 0.01 1g
  alter iservo_probe acmag=0
  let servo_loop = -1/(1 - 1/(2*({$voltage_run}.i(vservo_probe)*v(servo) - {$voltage_run}.v(servo)*i(vservo_probe)) + {$voltage_run}.v(servo) + i(vservo_probe)))
  let servo_mag = mag(servo_loop)
  let servo_phase = 180/pi*cph(servo_loop)
  let fc_servo = -1
  let servo_phase_c = 1000
  meas ac fc_servo when servo_mag=1 fall=last
  meas ac servo_phase_c find servo_phase at=fc_servo
  if fc_servo > 0 & servo_phase_c < 1000
    let servo_margins[mode] = 180 + servo_phase_c - 360*ceil(servo_phase_c/360)
    let servo_crossovers[mode] = fc_servo/1k
  end
  let mode = mode + 1
end

let leak_pm_deg = servo_margins[0]
let settle0_pm_deg = servo_margins[1]
let settle20_pm_deg = servo_margins[2]
let settle_pm_deg = min(settle0_pm_deg, settle20_pm_deg)
let leak_fc_khz = servo_crossovers[0]
let settle0_fc_khz = servo_crossovers[1]
let settle20_fc_khz = servo_crossovers[2]
print leak_fc_khz settle0_fc_khz settle20_fc_khz
if leak_fc_khz > 0
  print leak_pm_deg
end
if settle0_fc_khz > 0 & settle20_fc_khz > 0
  print settle0_pm_deg settle20_pm_deg settle_pm_deg
end
.endc
.end
