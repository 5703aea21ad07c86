disc: delay at 2 and 10 mV overdrive and a 1000 e- pulse at the threshold
.include benches/lib/refs.spice

* supply, references and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
xrefs vref vthr iref vdd 0 refs
xbias iref ib_csa ib_krum ib_servo ib_disc ib_dac ib_rep vdd 0 bias

* code 16 with cal low, so vth is vthr
vcal calsource 0 0
rcal calsource cal 10k
vhigh highsource 0 {vdd}
rhigh highsource code4 10k
vlow lowsource 0 0
rlow3 lowsource code3 10k
rlow2 lowsource code2 10k
rlow1 lowsource code1 10k
rlow0 lowsource code0 10k

xdac sum code4 code3 code2 code1 code0 ib_dac vdd 0 trimdac
xreplica vref vthr cal sum vth ib_rep vdd 0 replica
cw_vth vth 0 6f ; wire estimate, replica to disc
cw_sum sum 0 4f ; wire estimate, dac to replica

* The input wave is written after the operating point, relative to the
* threshold that the replica sets at this corner.
vin drive 0 pwl(0 0.6 1u 0.6)
rin drive inp 10k

* the disc draws its supply through a meter
vmeter vdd vdd_disc 0
xdisc inp vth hit ib_disc vdd_disc 0 disc
chit hit 0 5f ; logic input estimate

.control
save inp vth vref hit supply i(vmeter)

* Vectors made before the first analysis live in the constant plot and
* survive the transient.
let threshold = 0
let baseline = 0
let high = 0
let half = 0
let levels = vector(7)
let levels[0] = -10m
let levels[1] = 2m
let levels[2] = 10m
let levels[3] = -2m
let levels[4] = -10m
let levels[5] = 10m
let levels[6] = -10m
let expected = vector(8)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let expected[5] = 1
let expected[6] = 0
let expected[7] = 0
op
let threshold = v(vth)
let baseline = v(vref)
let high = v(supply)
let half = high/2

* steps from 10 mV on the far side to 2 or 10 mV past the threshold
let wave = vector(250)
let n = 0
let k = 0
while k < 7
  let wave[n] = k*500n + 1n
  let wave[n+1] = threshold + levels[k]
  let wave[n+2] = (k + 1)*500n
  let wave[n+3] = threshold + levels[k]
  let n = n + 4
  let k = k + 1
end

* pulse from the baseline, sine-squared rise in 20 ns, 60 ns return, peak 2 mV above the threshold
let amplitude = threshold + 2m - baseline
let wave[n] = 3501n
let wave[n+1] = baseline
let n = n + 2
let k = 0
while k <= 10
  let wave[n] = 4000n + k*2n
  let wave[n+1] = baseline + amplitude*sin(pi/2*k/10)^2
  let n = n + 2
  let k = k + 1
end
let k = 1
while k <= 80
  let wave[n] = 4020n + k*5n
  let wave[n+1] = baseline + amplitude*exp(-k*5n/60n)
  let n = n + 2
  let k = k + 1
end
let points = wave[0,n-1]
alter @vin[pwl] = points

tran 0.2n 4600n
let difference = v(inp) - v(vth)
let current = i(vmeter)

* HIT must rest at the right level at the end of every segment
let settled = 1
let k = 0
while k < 8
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

let rise2 = -1
let fall2 = -1
let rise10 = -1
let fall10 = -1
meas tran rise2 trig difference val=0 rise=1 td=490n targ v(hit) val=$&half rise=1 td=490n
meas tran fall2 trig difference val=0 fall=1 td=1490n targ v(hit) val=$&half fall=1 td=1490n
meas tran rise10 trig difference val=0 rise=1 td=2490n targ v(hit) val=$&half rise=1 td=2490n
meas tran fall10 trig difference val=0 fall=1 td=2990n targ v(hit) val=$&half fall=1 td=2990n

let idle = -1
let pulse_peak = -1
meas tran idle avg current from=3200n to=3490n
meas tran pulse_peak max v(hit) from=4000n to=4600n

if settled = 1 & rise2 > 0 & fall2 > 0 & rise10 > 0 & fall10 > 0 & rise2 < 480n & fall2 < 480n & rise10 < 480n & fall10 < 480n
  let rise2_ns = rise2*1e9
  let fall2_ns = fall2*1e9
  let rise10_ns = rise10*1e9
  let fall10_ns = fall10*1e9
  let delay2_ns = max(rise2_ns, fall2_ns)
  let delay10_ns = max(rise10_ns, fall10_ns)
  print rise2_ns fall2_ns rise10_ns fall10_ns delay2_ns delay10_ns
else
  echo "delays failed"
end
if idle > 0
  let supply_ua = idle*1e6
  print supply_ua
end
if pulse_peak >= 0
  let pulse_fires = 0
  if pulse_peak > half
    let pulse_fires = 1
  end
  print pulse_fires
end
.endc
.end
