replica loop gain at code 16 with cal high, block alone

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* vref and vthr behind 10 kOhm and 10 pF, as the bench references give them
vrefsource refsource 0 0.6
rref refsource vref 10k
cref vref 0 10p
vthrsource thrsource 0 0.605
rthr thrsource vthr 10k
cthr vthr 0 10p

* ib_rep, the 250 nA that the bias block sinks from this port, with the
* 2 GOhm and 20 fF that an ac run of the bias schematic shows there at tt
iib_rep ib_rep 0 250n
rib_rep ib_rep 0 2g
cib_rep ib_rep 0 20f

* trim dac at code 16, where the pedestal and bit 4 cancel to a few nA
* (4 nA sunk, 127 MOhm and 56 fF in an op and ac run of the dac schematic at tt)
idac sum 0 4n
rdac sum 0 127meg
cdac sum 0 56f
cw_sum sum 0 4f ; wire estimate, dac to replica

* vth drives the inn gate of the discriminator, a 112/0.25 pfet in weak
* inversion that shows 80 fF in an ac run of the disc schematic at tt
cinn vth 0 80f
cw_vth vth 0 6f ; wire estimate, replica to disc

* cal high
vcal calsource 0 {vdd}
rcal calsource cal 10k

xreplica vref vthr cal sum vth ib_rep vdd 0 replica

* Middlebrook injection at the sum end of R_TRIM. A voltage source in series
* with the resistor equals a current of v/R across it, so iseries from sum to
* vth stands for 1 V in series, and ishunt is the current injection into sum.
iseries sum vth dc 0 ac 0
ishunt 0 sum dc 0 ac 0

.control
set num_threads=1

* resistance and loop_v must outlive the plot that sets them
let resistance = 0
let loop_v = 0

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

* a failed measure leaves the figures unset, so nothing is printed for them
* cph can start a branch 360 deg away, so the phase is taken into (-360, 0]
let pm_deg = 180 + crossing_phase - 360*ceil(crossing_phase/360)
let crossover_khz = crossover/1k
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_khz = $&crossover_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
