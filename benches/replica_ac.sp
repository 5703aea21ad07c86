replica loop gain at code 16 with cal high

.include benches/lib/refs.spice

* supply, references and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
xrefs vref vthr iref vdd 0 refs
xbias iref ib_csa ib_krum ib_servo ib_disc ib_dac ib_rep vdd 0 bias

* logic levels, code 16
vcal calsource 0 {vdd}
rcal calsource cal 10k
vhigh highsource 0 {vdd}
rhigh highsource code4 10k
vlow lowsource 0 0
rlow3 lowsource code3 10k
rlow2 lowsource code2 10k
rlow1 lowsource code1 10k
rlow0 lowsource code0 10k

* baseline on the discriminator input
vout outsource 0 0.6
rout outsource out 10k

xdac sum code4 code3 code2 code1 code0 ib_dac vdd 0 trimdac
xreplica vref vthr cal sum vth ib_rep vdd 0 replica
xdisc out vth hit ib_disc vdd 0 disc
cw_vth vth 0 6f ; wire estimate, replica to disc
cw_sum sum 0 4f ; wire estimate, dac to replica

* Middlebrook injection at the sum end of R_TRIM. A voltage source in series
* with the resistor equals a current of v/R across it, so iseries from sum to
* vth stands for 1 V in series, and ishunt is the current injection into sum.
iseries sum vth dc 0 ac 0
ishunt 0 sum dc 0 ac 0

.control
let resistance = 0
let loop_v = 0
let pm_deg = 0

* trim resistance at this corner from a 100 nA step across it
op
let across = v(vth) - v(sum)
alter @iseries[dc] = 100n
op
let resistance = (v(vth) - v(sum) - op1.across)/100n
alter @iseries[dc] = 0
let r_kohm = resistance/1k
echo "r_kohm = $&r_kohm"

alter @iseries[acmag] = 1/resistance
ac dec 20 100 1g
let x_v = v(sum)
let y_v = x_v + 1
let loop_v = -y_v/x_v

alter @iseries[acmag] = 0
alter @ishunt[acmag] = 1
ac dec 20 100 1g
let y_i = (v(vth) - v(sum))/resistance
let x_i = 1 + y_i
let loop_i = -y_i/x_i
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)

let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=100
meas ac crossover when loop_db=0
meas ac crossing_phase find loop_phase at=crossover
* cph can start a branch 360 deg away, so the phase is taken into (-360, 0]
let pm_deg = 180 + crossing_phase - 360*ceil(crossing_phase/360)
let crossover_khz = crossover/1k
echo "crossover_khz = $&crossover_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
