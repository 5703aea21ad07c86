base: baseline shift of out from 0 to 20 nA leakage
.include benches/lib/sensor.spice
.include benches/lib/refs.spice

* supplies, the neighbour on its own
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vnbr vnbr 0 {vdd}

.param ileak = 0
xrefs vref vthr iref vdd 0 refs
xsens in vref vnbr 0 sensor ileak={ileak}
xbias iref ib_csa ib_krum ib_servo ib_disc ib_dac ib_rep vdd 0 bias
rdac vdd ib_dac 1meg
rrep vdd ib_rep 1meg

xcsa in out ib_csa vdd 0 csa
xkrum in out vref hit cal settle ib_krum ib_servo vdd 0 krum
rset settle 0 10k
rcal cal 0 10k
xdisc out vthr hit ib_disc vdd 0 disc
cw_in in 0 5f ; wire estimate, pad to csa gate
cw_out out 0 8f ; wire estimate, csa to disc and krum

.control
save out vdd xkrum.xcore.xservo.s_lim xkrum.xcore.xservo.v_hold

* an operating point counts only if the servo is inside its range
* (limiter off its current, hold node off both rails) and out stays put for 2 us after it
op
set out_0 = "$&v(out)"
let servo_ok_0 = (v(xkrum.xcore.xservo.s_lim) gt v(vdd) - 0.1) and (v(xkrum.xcore.xservo.v_hold) gt 0.2)
set servo_0 = "$&servo_ok_0"
tran 10n 2u
meas tran drift_0 pp v(out)
set drift_0 = "$&drift_0"

alterparam ileak = 20n
reset
op
set out_20 = "$&v(out)"
let servo_ok_20 = (v(xkrum.xcore.xservo.s_lim) gt v(vdd) - 0.1) and (v(xkrum.xcore.xservo.v_hold) gt 0.2)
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
