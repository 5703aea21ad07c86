* power-up, self-calibration through the logic and three hits, at the leakage param ileak
.include cells/channel.spice
.include benches/lib/sensor.spice
.include benches/lib/refs.spice
.include benches/lib/rig.spice

* supply ramp, neighbour on its own supply
vsup vsupply 0 pwl(0 0 1u {vdd})
rsup vsupply vdd 1
vnbr vnbr 0 pwl(0 0 1u {vdd})

xrig in out hit c4 c3 c2 c1 c0 cal settle vdd vnbr 0 rig ileak={ileak}

* logic, reset released 2 us into the run
.param reset_at = 2u
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar_full.vvp"]
.include benches/lib/logic.spice
.include benches/lib/clock_event.spice
.include benches/lib/drivers.spice
rdrv_settle settle_l settle 1k

* hits after calibration, 6 us apart so that the baseline can be read 4 us after each;
* boctrim.chan holds the same times, so change both together
.param tw = 1.5n
iq in 0 pwl(
+ 0 0
+ 58u 0 58.0005u {2e-15/tw} 58.0015u {2e-15/tw} 58.002u 0
+ 64u 0 64.0005u {10e-15/tw} 64.0015u {10e-15/tw} 64.002u 0
+ 70u 0 70.0005u {20e-15/tw} 70.0015u {20e-15/tw} 70.002u 0
+ )

.control
save v(hit) v(done_a) v(c4) v(c3) v(c2) v(c1) v(c0) v(out) v(vsupply)
tran 2n 76u
wrdata chan_wave.txt v(hit) v(done_a) v(c4) v(c3) v(c2) v(c1) v(c0) v(out) v(vsupply)
.endc
