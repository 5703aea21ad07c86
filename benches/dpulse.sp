dpulse: a second hit of 650 or 1000 e- 0.3 to 2 us after a 1000 e- hit's HIT falls
.include cells/channel.spice
.include benches/lib/sensor.spice
.include benches/lib/refs.spice
.include benches/lib/rig.spice
.include benches/lib/code_mid.spice

* supplies
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vnbr vnbr 0 {vdd}

xrig in out hit c4 c3 c2 c1 c0 cal settle vdd vnbr 0 rig ileak=10n

* code 16, threshold at vthr
xcode c4 c3 c2 c1 c0 cal settle 0 code_mid high={vdd}

* lone 1000 e- hit at 0.5 us, a 1.5 ns equivalent pulse
.param tw = 1.5n
.param qfirst = 1000*1.602177e-19
iq in 0 pwl(0 0 500n 0 500.5n {qfirst/tw} 501.5n {qfirst/tw} 502n 0)

.control
save out hit vsupply @iq[current]

* Vectors made before the first analysis live in the constant plot and
* survive the later transients.
let half = -1
let fall = -1
let start = 500n
let electron = 1.602177e-19
let points = vector(18)
let second = 0
let tstop = 0

* lone hit
tran 2n 3.2u
wrdata dpulse_lone.txt out hit vsupply @iq[current]
let half = 0.5*v(vsupply)[0]
let fall_at = -1
meas tran fall_at when v(hit)=$&half fall=1 from=$&start
let fall = fall_at

* Each pair is its own transient from the operating point. Its first hit then falls
* where the lone one did, so the second hit is placed exactly relative to that fall.
* boctrim.dpulse holds the same charges, delays and file names, so change both together.
if fall > start
  let points[0] = 0
  let points[1] = 0
  let points[2] = start
  let points[3] = 0
  let points[4] = start + 0.5n
  let points[5] = 1000*electron/1.5n
  let points[6] = start + 1.5n
  let points[7] = points[5]
  let points[8] = start + 2n
  let points[9] = 0
  foreach charge 650 1000
    foreach delay 300 600 1000 2000
      let second = fall + $delay*1n
      let points[10] = second
      let points[11] = 0
      let points[12] = second + 0.5n
      let points[13] = $charge*electron/1.5n
      let points[14] = second + 1.5n
      let points[15] = points[13]
      let points[16] = second + 2n
      let points[17] = 0
      alter @iq[pwl] = points
      let tstop = second + 600n
      tran 2n $&tstop
      set file = dpulse_{$charge}_{$delay}.txt
      wrdata $file out hit vsupply @iq[current]
    end
  end
else
  echo "dpulse: HIT of the lone hit did not fall"
end
.endc
.end
