enc: equivalent noise charge and peaking time at 10 nA leakage
.include cells/channel.spice
.include benches/lib/sensor.spice
.include benches/lib/refs.spice
.include benches/lib/rig.spice
.include benches/lib/code_mid.spice

* supplies, the neighbour on its own
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vnbr vnbr 0 {vdd}

* vthr_mv is a parameter so that a sweep can move the threshold (make vthr-sweep)
.param vthr_mv = 5
xrig in out hit c4 c3 c2 c1 c0 cal settle vdd vnbr 0 rig ileak=10n vthr_mv={vthr_mv}

* code 16, threshold at vthr through the replica
xcode c4 c3 c2 c1 c0 cal settle 0 code_mid high={vdd}

* 1000 e- in a 1.5 ns pulse leaving in at 200 ns
.param qtest = 1000*1.602177e-19
iq in 0 dc 0 ac 1 pwl(0 0 200n 0 200.5n {qtest/1.5n} 201.5n {qtest/1.5n} 202n 0)

.control
* the enc is an estimate: output noise from .noise over the gain of a transient
* one summary point keeps each device's integrated noise, which boctrim.enc splits by source
noise v(out) iq dec 20 1k 1g 1
set onoise = "$&onoise_total"
set filetype=ascii
write enc_noise.raw

save v(out) v(hit) v(vsupply)
tran 0.05n 500n
let vout = v(out)
let dvout = deriv(vout)
let base = -1
let vpeak = -1
let tpeak = -1
let hit_peak = -1
meas tran base avg vout from=150n to=199n
meas tran vpeak max vout from=200n to=450n
meas tran tpeak when dvout=0 fall=1 from=205n
meas tran hit_peak max v(hit) from=200n to=500n

let vnoise = $onoise
let gain = (vpeak - base)/1000
let enc_e = vnoise/gain
let peak_ns = (tpeak - 200n)*1e9
if base > 0 & vpeak > base & tpeak > 0 & vnoise > 0
  print enc_e
  print peak_ns
end

* whether the test charge fires the discriminator at this threshold, for the record
if hit_peak >= 0
  let fires_1000 = 0
  if hit_peak > 0.5*v(vsupply)[0]
    let fires_1000 = 1
  end
  print fires_1000
end
.endc
.end
