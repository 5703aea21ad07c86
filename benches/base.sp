base: baseline shift of out from 0 to 20 nA leakage
.include cells/channel.spice
.include benches/lib/sensor.spice
.include benches/lib/refs.spice
.include benches/lib/rig.spice
.include benches/lib/code_mid.spice

* supplies, the neighbour on its own
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vnbr vnbr 0 {vdd}

.param ileak = 0
xrig in out hit c4 c3 c2 c1 c0 cal settle vdd vnbr 0 rig ileak={ileak}

* code 16, threshold at vthr through the replica
xcode c4 c3 c2 c1 c0 cal settle 0 code_mid high={vdd}

.control
save out vdd xrig.xch.xcore.xkrum.xservo.s_lim xrig.xch.xcore.xkrum.xservo.v_hold

* an operating point counts only if the servo is inside its range
* (limiter off its current, hold node off both rails) and out stays put for 2 us after it
op
set out_0 = "$&v(out)"
let servo_ok_0 = (v(xrig.xch.xcore.xkrum.xservo.s_lim) gt v(vdd) - 0.1) and (v(xrig.xch.xcore.xkrum.xservo.v_hold) gt 0.2)
set servo_0 = "$&servo_ok_0"
tran 10n 2u
meas tran drift_0 pp v(out)
set drift_0 = "$&drift_0"

alterparam ileak = 20n
reset
op
set out_20 = "$&v(out)"
let servo_ok_20 = (v(xrig.xch.xcore.xkrum.xservo.s_lim) gt v(vdd) - 0.1) and (v(xrig.xch.xcore.xkrum.xservo.v_hold) gt 0.2)
set servo_20 = "$&servo_ok_20"
tran 10n 2u
meas tran drift_20 pp v(out)
set drift_20 = "$&drift_20"

if $?out_0 & $?out_20 & $?drift_0 & $?drift_20
  let shift_mv = 1000*abs($out_20 - $out_0)
  if $servo_0 & $servo_20 & $drift_0 < 1e-4 & $drift_20 < 1e-4
    print shift_mv
  end
end
.endc
.end
