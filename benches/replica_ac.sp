replica loop gain at codes 0, 16 and 31 with cal high

.include benches/lib/refs.spice

* supply, references and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
xrefs vref vthr iref vdd 0 refs
xbias iref ib_csa ib_krum ib_servo ib_disc ib_dac ib_rep vdd 0 bias

* logic levels, the code set by the control section
.param code=16
vcal calsource 0 {vdd}
rcal calsource cal 10k
vc4 c4source 0 {(floor(code/16) - 2*floor(code/32))*vdd}
rc4 c4source code4 10k
vc3 c3source 0 {(floor(code/8) - 2*floor(code/16))*vdd}
rc3 c3source code3 10k
vc2 c2source 0 {(floor(code/4) - 2*floor(code/8))*vdd}
rc2 c2source code2 10k
vc1 c1source 0 {(floor(code/2) - 2*floor(code/4))*vdd}
rc1 c1source code1 10k
vc0 c0source 0 {(floor(code/1) - 2*floor(code/2))*vdd}
rc0 c0source code0 10k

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
* Vectors made before the first analysis live in the constant plot and
* survive the later ones.
let resistance = 0
let across = 0
let loop_v = 0
let codes = vector(3)
let codes[1] = 16
let codes[2] = 31
let margins = vector(3) - 1000
let crossovers = vector(3) - 1
let index = 0
let code = 0

* The output device's current, and with it the loop's output pole, moves
* with the code, so the loop is opened at both ends of the range and at mid-scale.
while index < 3
  let code = codes[index]
  alterparam code = $&code
  reset

  * trim resistance at this corner from a 100 nA step across it
  alter @iseries[dc] = 0
  op
  let across = v(vth) - v(sum)
  alter @iseries[dc] = 100n
  op
  let resistance = (v(vth) - v(sum) - across)/100n
  alter @iseries[dc] = 0

  alter @iseries[acmag] = 1/resistance
  ac dec 20 100 1g
  let x_v = v(sum)
  let y_v = x_v + 1
  let loop_v = -y_v/x_v

  alter @iseries[acmag] = 0
  alter @ishunt[acmag] = 1
  ac dec 20 100 1g
  alter @ishunt[acmag] = 0
  let y_i = (v(vth) - v(sum))/resistance
  let x_i = 1 + y_i
  let loop_i = -y_i/x_i
  let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)

  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossover = -1
  let crossing_phase = 1000
  meas ac crossover when loop_db=0
  meas ac crossing_phase find loop_phase at=crossover
  * cph can start a branch 360 deg away, so the phase is taken into (-360, 0]
  if crossover > 0 & crossing_phase < 1000
    let margins[index] = 180 + crossing_phase - 360*ceil(crossing_phase/360)
    let crossovers[index] = crossover/1k
  end
  let index = index + 1
end

let r_kohm = resistance/1k
let pm0_deg = margins[0]
let pm16_deg = margins[1]
let pm31_deg = margins[2]
let crossover0_khz = crossovers[0]
let crossover16_khz = crossovers[1]
let crossover31_khz = crossovers[2]
echo "r_kohm = $&r_kohm"
print crossover0_khz crossover16_khz crossover31_khz
if vecmin(crossovers) > 0
  let pm_deg = vecmin(margins)
  print pm0_deg pm16_deg pm31_deg pm_deg
end
.endc
.end
