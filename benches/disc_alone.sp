disc_alone: delay of the discriminator alone at 10 mV overdrive

* supply as in the channel benches
vsupply supply 0 {vdd}
rsupply supply vdd 1

* inn sits at the threshold, VTHR = VREF + 5 mV with the 0.6 V VREF of the
* bench references. The replica output that holds it measured 40 to 57 kOhm
* from 1 to 10 MHz in an AC run of the schematic channel at tt, so 50 kOhm
* stands for it.
vthreshold threshold 0 0.605
rthreshold threshold inn 50k

* The CSA output measured 50 to 180 kOhm over the same band in the same run,
* so the steps on inp come through 50 kOhm as well. The delay is taken from
* the crossing at the pins, so the edge that this resistance shapes is not
* part of it. The wave is written in .control.
vin drive 0 pwl(0 0.595 1u 0.595)
rin drive inp 50k

* 8.25 units of 40 nA from the bias mirror, with the bias's 10 fF wire estimate
ibias ib_disc 0 330n
cbias ib_disc 0 10f

xdisc inp inn hit ib_disc vdd 0 disc
chit hit 0 5f ; logic input and wire, as in the disc bench

.control
set num_threads=1
save inp inn hit supply

let high = 0
let half = 0
let levels = vector(5)
let levels[0] = -10m
let levels[1] = 10m
let levels[2] = -10m
let levels[3] = 10m
let levels[4] = -10m
let expected = vector(5)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0

* steps of 20 mV with 2 ns edges, 500 ns a segment
let wave = vector(20)
let n = 0
let k = 0
while k < 5
  let wave[n] = k*500n + 2n
  let wave[n+1] = 0.605 + levels[k]
  let wave[n+2] = (k + 1)*500n
  let wave[n+3] = 0.605 + levels[k]
  let n = n + 4
  let k = k + 1
end
alter @vin[pwl] = wave

op
let high = v(supply)
let half = high/2
tran 0.2n 2500n
let difference = v(inp) - v(inn)

* hit must rest at the right level at the end of every segment
let settled = 1
let k = 0
while k < 5
  let level = -1
  let at = (k + 1)*500n - 5n
  meas tran level find v(hit) at=at
  if level < 0
    let settled = 0
  end
  if expected[k] = 1 & level < 0.9*high
    let settled = 0
  end
  if expected[k] = 0 & level > 0.1*high
    let settled = 0
  end
  let k = k + 1
end

let rise10 = -1
let fall10 = -1
meas tran rise10 trig difference val=0 rise=1 td=490n targ v(hit) val=$&half rise=1 td=490n
meas tran fall10 trig difference val=0 fall=1 td=990n targ v(hit) val=$&half fall=1 td=990n

if settled = 1 & rise10 > 0 & fall10 > 0 & rise10 < 480n & fall10 < 480n
  let rise10_ns = rise10*1e9
  let fall10_ns = fall10*1e9
  let delay10_ns = rise10_ns
  if fall10_ns > rise10_ns
    let delay10_ns = fall10_ns
  end
  echo "rise10_ns = $&rise10_ns"
  echo "fall10_ns = $&fall10_ns"
  echo "delay10_ns = $&delay10_ns"
else
  echo "delays failed"
end
.endc
.end
