tot: time over threshold from 2 to 20 fC at a fixed code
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

* eight charges from 2 to 20 fC, 3 us apart, each a 1.5 ns equivalent pulse
* boctrim.tot holds the same schedule, so change both together
.param qstep = 18/7
.param tw = 1.5n
iq in 0 pwl(
+ 0 0
+ 2u 0 2.0005u {2e-15/tw} 2.0015u {2e-15/tw} 2.002u 0
+ 5u 0 5.0005u {(2+qstep)*1e-15/tw} 5.0015u {(2+qstep)*1e-15/tw} 5.002u 0
+ 8u 0 8.0005u {(2+2*qstep)*1e-15/tw} 8.0015u {(2+2*qstep)*1e-15/tw} 8.002u 0
+ 11u 0 11.0005u {(2+3*qstep)*1e-15/tw} 11.0015u {(2+3*qstep)*1e-15/tw} 11.002u 0
+ 14u 0 14.0005u {(2+4*qstep)*1e-15/tw} 14.0015u {(2+4*qstep)*1e-15/tw} 14.002u 0
+ 17u 0 17.0005u {(2+5*qstep)*1e-15/tw} 17.0015u {(2+5*qstep)*1e-15/tw} 17.002u 0
+ 20u 0 20.0005u {(2+6*qstep)*1e-15/tw} 20.0015u {(2+6*qstep)*1e-15/tw} 20.002u 0
+ 23u 0 23.0005u {20e-15/tw} 23.0015u {20e-15/tw} 23.002u 0
+ )

.control
save v(hit) v(out) v(vsupply)
tran 2n 26u
wrdata tot_hit.txt v(hit) v(out) v(vsupply)
.endc
.end
