Design failures
===============

Each entry gives what failed, its cause and the fix. Every figure comes from schematic simulation
with the bench and corner named.

Bias
----

Width-scaled mirror outputs
   Outputs sized by width alone were off by up to 42% and moved by 8 to 10% across corners. Narrow
   devices of this kit do not carry current in proportion to width. Every output is now built from
   identical w=1 l=20 units and series stacks of them.

Length out of range
   A unit of l=40 gave "could not find a valid modelname", because nfet_01v8 is binned only up to
   L = 20 um. Series stacks replace the longer device.

BSIM4 fatal error at ss
   A w=0.42 l=20 device stopped the ss corner with "Pclm is not positive". Every bias device stays
   in the w=1 bin.

I_dis mirror spread
   A single-unit ib_krum output spread by 1.83% over 20 samples at tt. A 3 by 3 array of units
   brought it to 0.44%.

No path for IREF at power-up
   A supply-ramp transient stopped with "timestep too small", because the ideal bench IREF had
   nowhere to flow while the cascode gate was still low. A weak always-on device now gives it a
   path.

Slow cascode gate
   The cascode gate reached only 0.25 V after 5 us. Four times the gate current and shorter
   cascodes fixed it.

Bias start-up
   After a cold start (supply and IREF ramped over 1 us) the first cut gave no output until about
   5 us, then overshot by 200 to 400% (ib_krum reached 165 nA at tt) and settled by 8 us, because
   IREF alone charged about 8 pF of unit gates. The unit gates now hang on IREF through a 1 MOhm
   poly resistor, and the drop across it turns on a long follower from VDD that charges them, and a
   kick device lifts the cascode gate while IREF is high. Outputs reach 1% in 5.9 to 7.2 us with an
   overshoot of at most 19% (ff_hot).

Overshooting follower
   A short follower (w=1 l=2) drove the gate line 25 to 40 mV past its final value and the outputs
   overshot by 60 to 260%. The follower is now l=8.

Cascode gate later than the gate line
   The reference ran at low drain voltage until the cascode gate arrived, so the gate line settled
   high and the outputs overshot. The cascode-gate kick and a smaller cascode-gate mirror fixed it.

Logic
-----

Icarus version in d_cosim
   ngspice rejected the compiled logic with "VVP input file 12.0 can not be run with run time
   version 13.0", because the machine has two Icarus installs. The Makefile now checks that the
   compiler matches the libvvp that ngspice loads.

One Icarus run per ngspice process
   A second d_cosim instance, or a second transient after reset, fails with "This VVP simulation
   has already run and can not be reused" and then crashes or hangs. Each run that needs the logic
   is now its own ngspice process, and the cal bench drives the loaded code from bench sources in
   its bisection steps.

libngspice without the start-up file
   The cal bench's bisection steps, run in libngspice, gave a VTH 0.73 mV off the batch run of the
   same sample, because libngspice does not read .spiceinit (ngbehavior=hsa was missing). The
   session now runs the .spiceinit lines before it loads the deck, and the bench compares the two
   decks' VTH at the same state before it bisects.

Event-domain clock and the Icarus shim
   With the 50 MHz clock from a d_osc in the event domain, chan ran about four times faster, but
   2 of the first 17 cal searches (samples 12 and 13 at tt) stopped with "time reversal in Icarus
   Shim VPI" near the last bit, because ngspice stepped back over a logic event after a rejected
   time step. Both samples ran clean with the analog pulse clock, and sample 12 failed again with
   the event clock. cal now uses the analog clock. chan keeps the event clock, whose runs at the
   three corners are free of the error, and any run that hits it is voided by the error line.

First vote of the short search
   With 64 cycles from reset to the first trial bit, OUT at the first vote of the cal search lay up
   to 0.38 mV off OUT at the threshold steps in samples that end at low codes (cal, tt), close to
   the 0.4 mV check. The step of VTH when the logic leaves reset (code 0 and CAL low at the
   operating point, then code 16 and CAL high) moves OUT through the discriminator and the servo
   takes a few microseconds to recover. With 256 cycles the difference is at most 0.02 mV.

Discriminator
-------------

Slow first cut
   The first discriminator (PMOS pair with long NMOS mirror loads into a current-limited inverter)
   took 274 ns to raise HIT at a 9 mV overdrive and about 300 ns to drop it, because 30 to 50 nA of
   difference current had to swing a 20 fF node by 0.45 V. It was rebuilt as a resistor-loaded
   preamplifier (gain about 6), a second stage with a swing-limiting resistor and a gain stage at
   the mirror's current density: 55 ns leading and 96 ns trailing at tt. Both are still above the
   30 ns aimed for. The trailing delay adds a constant of about 95 ns to every ToT. The present
   stages (28 um2 pair, 380 kOhm loads) take 50 ns leading and 64 ns trailing at 10 mV overdrive
   at tt.

Discriminator offset
   The first rebuild (192/0.25 pair) had an offset sigma of 1.80 mV over 20 samples at tt. The
   smaller 112/0.25 pair gives 2.19 mV over the same 20 samples (own DC sweep of the trip point,
   mean -0.21 mV), against the 1.7 mV budget. The pair alone accounts for about 1.5 mV (200 pairs
   of the same area at 0.5 uA a device, 24 um2 gave 1.66 mV whatever the length from 0.25 to
   0.5 um). The rest comes from the gain stage and the mirror, whose 1/2 devices are referred to
   the input through the clamped second stage and a first-stage gain of only 4.7. Mirror and gain
   devices of 2/4 halve their mismatch but slowed the leading delay at 10 mV from 50 to 70 ns and
   the trailing one from 64 to 103 ns (disc bench, tt), so they were not kept. Open.

Tail headroom at ss_cold
   A pair with L of 0.5 um or more left the tail about 40 mV at ss_cold with VTH at VREF + 60 mV,
   because |Vtp| of this kit rises steeply with L. The pair is 112/0.25, which leaves 0.17 V with
   both inputs at 0.66 V at ss_cold. At 0.5 uA a device and ss_cold, Vsg is 0.77 V at L = 0.25 um
   and 0.86 V at L = 0.35 um.

Systematic offset of a plain second stage
   A five-transistor second stage into an inverter gave 3.5 to 6 mV of systematic offset, because
   its output rests away from the mirror level at the inverter's trip point. A gain stage at the
   same current density as the mirror removed it.

Rejected discriminator variants
   Degenerated diode loads sat at 0.93 V with a 20 ns pole and 70 ns delay. A cross-coupled latch
   after the preamplifier had large nodes (250 ns) and 2.5 mV offset. A preamplifier gain near 9
   gave 1.62 mV offset but 75 ns leading and 117 ns trailing delay.

   Two resistor-loaded stages (1 uA and 0.5 uA) into a symmetrical OTA and two inverters drew
   2.05 uA and took 75 ns leading and 70 ns trailing at 10 mV (disc bench, tt). The first stage
   had a gain of 4 with its pole at 10 MHz, and the second stage's 600 kOhm loads added another.
   With the chosen stages, a clamp of 1 or 1.5 MOhm slowed o2 (64 ns leading at 10 mV), a clamp
   of 330 kOhm left too little drive on the gain stage (161 ns trailing at 2 mV), and a 500 nA
   gain stage fed by a 1 uA first stage was no faster (50 ns leading, 113 ns at 2 mV) at 2.12 uA.

Pulse at 2 mV overdrive
   No variant tried (up to 2.12 uA) fires on a 1000 e- pulse (20 ns rise, 60 ns
   return) that peaks 2 mV above the threshold, at any corner (disc bench). Filtered by one pole
   of 5 ns, the pulse's 11 mV peak above the baseline falls to 9.9 mV, and by 10 ns to 8.8 mV,
   below the 9 mV threshold (numerical filter of the bench's pulse shape). The first stage's pole
   is at 11 MHz (about 14 ns, AC at tt), so the poles before the decision would have to be several
   times faster, which at these node capacitances needs more first-stage current. Open.

Replica and trim DAC
--------------------

Replica offset
   The OTA's offset sigma was 2.05 mV with 1/8 NMOS loads, whose gm was too high. 1.5/20 loads and
   a 48 um2 input pair brought it to 1.3 mV.

Replica phase margin
   Longer loads put their mirror pole near the crossover, and the margin fell to 51 deg. A 0.8 pF
   compensation capacitor with a 66 kOhm nulling resistor restored it (66.8 deg at ff_hot).

Output device starved at code 31
   At ff_hot and code 31 the margin was 51 deg because the output device ran short of current.
   The output source was raised to 1 uA.

Operating point of a narrow stack at ss
   A cascode-bias stack of 0.42 um devices gave a NaN operating point at ss. The devices were
   widened to 0.5 um.

DAC start-up
   The DAC unit gates (about 5.6 pF, charged by 100 nA through diodes) needed about 28 us after the
   supply ramp, later than the first SAR vote. A reference diode now carries eight times the
   reference current through seven follower copies while its gate lags, a kick lifts the cascode
   gate, and the PMOS gate line is shorter (l=3). VTH settles to 0.1 LSB in 7.2 to 9.9 us at every
   corner and at codes 0, 16 and 31. The LSB spread rose from 3.25 to 5.5% sigma, which the trim
   range still covers.

DAC bench vectors and convergence check
   The dac bench lost its vectors after each operating point, and its convergence check compared
   sum with VREF absolutely, so mismatch offsets tripped it. Vectors are now made before the first
   analysis, and the check bounds the sum offset at 15 mV and its spread across codes at 1 mV.

Front end
---------

PMOS input too slow
   The best PMOS input at 12 uA reached about 190 uS, which gave a 92 ns peak with ringing. The
   input device is an NMOS 80/0.25 at about 280 uS.

Undershoot of the Krummenacher pair
   The first pair had a large source-node capacitance that caused an undershoot after each hit.
   The pair was shrunk to 1/0.5.

Noisy load
   A weak-inversion PMOS load added noise comparable to the input device. The load now runs in
   strong inversion.

Servo balance moved by the boost
   The servo's balance point moved 1.6 mV between boosted and normal mode, because the NMOS mirror
   load in weak inversion changes its current about 13%/V with drain voltage and its diode node
   moved 0.2 V between modes. The mirror is now cascoded, which leaves 0.1 to 0.2 mV.

Neighbour wound up in the bench
   With the neighbour's SETTLE tied low, its servo powered up in its slow mode, its IN climbed to
   1.7 V over 25 us and pushed about 6 nA into the channel's IN through the 100 fF coupling, which
   moved OUT by 20 to 30 mV. The sensor fixture now gives the neighbour a SETTLE pulse from its own
   supply ramp, as a real neighbour would get.

Servo drift during a hit
   A 20 fC hit at 20 nA leakage moved the servo source current by 7.1 nA within 1 us (36% of
   I_dis), far above the tail-bound estimate of 0.35 nA. The hit's rising edge coupled through the
   gate-to-body capacitance of the servo's input device, whose body sat on the common source, and
   the mirror pulled that charge out of the hold node (44 mV). The pair's bodies now sit on a quiet
   well node held by a follower from VREF, which leaves 0.48 nA (2.4%) at tt. A larger input pair
   made it worse (14.9 nA for 4/4).

Kick when the boost ends
   Boosting the servo by raising its transconductor's tail left the loop settled to 0.14 mV, but
   as the tail fell from 300 to 0.9 nA the mirror's diode node dropped 0.2 V and its charge came
   out of the hold node, so OUT was 19.6 mV off at the first vote (20 nA, tt). The boost is now a
   separate fast transconductor that reaches the hold node through a transmission gate with
   half-size dummies, opened before its tail is cut. The slow transconductor keeps a constant bias.
   OUT is within 0.37 mV at 20 nA and tt. It still misses at ss_cold (+66 mV, the fast tail has
   about 0.2 V of headroom) and ff_hot.

Windup with no leakage
   At power-up IN charges at the servo's limit and overshoots, and the hold node slews to the
   servo-off end. An anti-windup clamp active during SETTLE keeps the hold node off VSS, but with
   no leakage the servo still ends about 6 mV off at the first vote, because it runs near 1 nA
   (next entry) where its loop gain is almost nil. The servo was later rebuilt around a single
   transconductor, and its power-up is covered by the entries below.

Plain RC input filter
   The servo's first input low-pass was a plain poly RC, chosen from the first cut's waveform, in
   which a hit would have moved the filter node by about 5 mV before HIT rose. That figure was an
   estimate and was never simulated. The filter resistor is now a pass device in weak inversion,
   which also limits the current into the filter node during a hit.

Hold without a timeout
   With the transconductor's input held whenever HIT was high, the power-up locked with OUT at VDD
   and HIT high, because a held servo cannot bring OUT down. A timer now ends the hold after about
   2.5 us.

Slow servo bias gates
   Servo bias devices with 144 um2 NMOS gates took about 20 us to come up after the supply ramp.
   The servo's bias is now built from 1/1 units.

No start-up path at the servo limit
   With the source limited to 40 nA and nothing else to charge IN, OUT stayed high until 12 us at
   20 nA. A start-up injector now drives IN while SETTLE is high and OUT is above VREF.

Servo margin of the first low-pass
   A 0.6 pF filter capacitor and a 40 um2 mirror at 10 nA a side gave 37 deg of servo margin. A
   0.2 pF filter, a 40 nA tail and a zero resistor in series with the hold capacitor gave 76 deg.

Boost of seven
   Raising the servo tail sevenfold while SETTLE was high left 23 to 24 deg in that mode. The
   boost was cut to four times, and later removed (First vote with no leakage).

Windup at both rails
   At power-up v_hold wound up to 0 V and to VDD, and OUT still oscillated after SETTLE fell. A
   clamp on v_hold, the injector and equal bleeds on both pair drains were added, all active only
   while SETTLE is high. The mirror's diode node had also crawled 0.6 V in about 1 us after OUT
   crossed VREF, which the bleeds prevented. The clamp and the bleeds were later removed with no
   change at the first vote.

Full zero resistor while boosted
   With the whole 2 MOhm zero resistor in the boosted mode, the servo loop crossed over at
   1.07 MHz with 21 deg of margin. Half of it was shorted in that mode, which gave 61 deg. The
   resistor has no switch since the boost was removed.

Clamp at 40 nA
   A v_hold clamp set at 40 nA of source current cut the boosted loop gain to 8 dB. It was set at
   80 nA.

Upper clamp and a larger injector
   An 80 nA injector and a PMOS clamp on the top of v_hold still left the baseline 18 to 22 mV off
   at the first vote with no leakage, because the normal loop needed about 30 us to turn the
   source back on after SETTLE.

First vote with no leakage
   chan0 put the baseline 14.0 mV off its settled value at the first vote at tt (chan 0.47 mV). A
   power-up bench without the logic gave 14.1 mV with no leakage and 0.28 mV at 20 nA at tt, and
   16.1 mV with no leakage at ss_cold. Three causes were measured. The normal loop crossed over at
   27 kHz with no leakage against 64 kHz at 20 nA (tt), because the source's gm is lowest near
   5 nA, so it recovered with a time constant of about 6 us. When SETTLE fell, the tail dropped
   from 160 to 40 nA, the mirror's diode node rose about 0.1 V, and its charge lifted v_hold by
   60 to 67 mV, even from a settled start. The Krummenacher pair's own tail and discharge source
   were still ramping up (at tt the tail was 16.9 nA at 12 us and 39 nA at 20 us), so the servo
   current needed with no leakage went from about -1.8 nA at the end of SETTLE to 4.8 nA, and the
   source sat cut off while its target moved. The boost is removed. The tail is 120 nA in every
   mode and the zero resistor a fixed 1.5 MOhm, which gives a recovery time constant near 2 us with
   no leakage and 66 deg of servo margin at tt (60 at ff_hot, 71 at ss_cold). chan0 now gives
   0.38 mV at tt and 0.13 mV at ff_hot, and chan 0.05 and 0.00 mV. A 160 nA tail gave 0.16 mV at
   tt on the power-up bench but 55 deg at ff_hot, so it was not used.

Servo without the injector
   With the injector removed, IN charged at the source's 40 nA limit, OUT stayed near VDD until
   about 14.5 us, and the baseline was 7.7 mV off at the first vote (power-up bench, tt, no
   leakage). The injector stays.

Late Krummenacher bias at ss_cold
   chan0 at ss_cold put the baseline 0.72 mV off at the first vote (chan 0.11 mV). The pair's
   tail comes up late there (7.7 nA at 12 us, 33 nA at 16 us and 38.7 nA at 20 us, against
   39.8 nA settled), so the servo current needed with no leakage stays below zero until about
   14 us, the source is cut off, and the servo is still catching up at the first vote (power-up
   bench, 0.72 mV). A 160 nA servo tail only reached 0.66 mV. The 3/1 pair with its lead
   capacitor (Small NMOS pair and its lead capacitor) gives 0.28 mV in chan0 at ss_cold.

Unbalanced Krummenacher pair
   At OUT = VREF the pair splits 16.0/20.0 nA, because the weak-inversion nfet's current moves
   about 13%/V with drain voltage and one drain sits at IN (0.58 V), the other at VDD. The
   discharge during a hit equals the IN-side current at balance, so it runs near 16 nA, and ToT of
   20 fC is about 1470 ns in chan at tt. The imbalance also uses up most of the 5 nA pedestal. The
   tail mirror also ran 10% low (36 nA) for the same reason. Drain cascodes with their gates on
   VREF balanced the pair (20.6/20.6 nA) and a self-cascoded tail diode gave 41 nA, but after the
   supply ramp OUT then settled 25 mV above VREF and the search railed at code 31, and the cascode
   pole cost 6 deg of CSA margin and 15 ns of peaking. The pair now has a cascode on the out side
   only, whose gate comes from a replica stack that holds the drain within 10 mV of IN, and the tail
   diode works through a replica of the pair so that its drain sits at the common source. I_dis is
   19.9 nA at all three corners with OUT forced to VREF. A cascode on the IN side was not used,
   because at ff_hot the window between the pair's saturation and the cascode's own is under
   20 mV (common source 0.27 V, IN 0.52 V).

Slow return of a large pair
   With 10/3 pair devices the IN-side current lagged OUT by 45 deg at 3.7 MHz, and csa_ac gave
   10 deg of margin with a 70 ns peak at tt. The lag scales with the square of L (2/1 gave none
   below 100 MHz, 15/2 gave 5 MHz), not with the source-node capacitance, which a compensating
   capacitor from OUT did not move. The pair is 30/1, which lags 45 deg near 12 MHz.

Stacked current sources
   The discharge source as a stack of six 0.75/15 pfets made 1.3 times the shot noise of 15 nA at
   5 MHz. The inner nodes of a long stack cannot follow at the signal frequencies, so the top
   device works as a weak-inversion source. One 0.5/17.5 device makes 0.7 of the shot noise.
   Every source of the pair is now a single long device.

Discharge width across a model bin
   A 0.58/20 discharge device next to 0.5/20 reference units gave 12.2 nA at tt and 8.0 nA at
   ss_cold, because the two widths fall in different model bins. The discharge is now a 0.5-wide
   unit shortened to 17.5 um, which gives 14.9 to 15.2 nA at the three corners.

Noise of a large pair
   The 30/1 pair puts a source-node capacitance near 150 fF (gate to body, with the bodies on the
   common source), so above about 1 MHz the IN-side device's noise no longer splits between the
   two drains and reaches IN whole. The model also gives these weak-inversion nfets about 2.1
   times the shot noise. The pair then adds 123 e- at tt against 74 e- for the first 1/0.5 pair,
   and the ENC is 265 e- at tt, 244 at ss_cold and 283 at ff_hot. A 60/0.5 pair returned faster
   (44 ns peak, 80 deg) but lowered the peak by 30%, which raised the ENC to 297 e-, because the
   series noise dominates. The pair is now 3/1 (next entries), which adds 96 e- at tt.

Peaking at ff_hot
   The 30/1 pair gave a 58.5 ns peak at ff_hot (49.6 at tt, 41.4 at ss_cold), because the pair's
   transconductance per current falls with temperature. The 3/1 pair with its lead capacitor
   gives 46.8 ns at ff_hot (enc).

Undershoot of the NMOS pair
   After every hit OUT fell far below its baseline (431 mV after 10 fC, 601 mV before) and tot
   gave a double pulse at 4.6 fC (chan and tot, tt). During a hit the out-side device followed
   OUT and lifted the common source from 260 to 546 mV. On the way back only the 40 nA tail could
   pull it down, through about 100 fF to fixed nodes (mostly the IN-side gate-to-body
   capacitance), so it fell at about 0.3 mV/ns while OUT fell at 2 mV/ns. It was still 105 mV high
   when OUT reached VREF, and the IN-side device stayed off. The common source can follow only if
   its capacitance to fixed nodes stays near I_tail/(2 mV/ns) = 20 fF. A 6/1 pair still fell 46 mV
   below the baseline after 2 fC (tot, tt), and the same 30/1 pair with its bodies on vss gave
   27 deg of CSA margin, because its gate-to-body capacitance then loads OUT.

PMOS pair with a lead capacitor
   A PMOS pair, whose VREF side holds the common source while OUT is high, was tried next. With
   its bodies on the common source (60/0.5) it undershot by 6 to 19 mV, because OUT falling
   through the out-side gate-to-body capacitance drew current from the common source. With the
   bodies on VDD every charge left 18 to 26 mV for 15 and 30 um2 pairs. A MIM capacitor of about
   15 fF from OUT to the common source removed the lag (1 mV at most) on a 15 um2 pair, and a
   30 um2 pair then rang after 2 fC with 47.8 deg at tt. This pair sources 20 nA into IN at
   balance, so it needs a 27 nA NMOS sink at IN, which adds 124 e- at tt (a 0.5/20 nfet at 25 nA
   makes 1.6 to 1.75 times 2qI in .noise), and its lead capacitor draws the discharge current down
   while OUT falls, because the out side is off during a hit: ToT of 20 fC was 1187 ns in chan at
   tt. It was not kept.

Small NMOS pair and its lead capacitor
   A 3/1 NMOS pair with its bodies on the common source returned without a double pulse at tt
   and ss_cold, but OUT still fell 36 to 59 mV below its baseline at tt and 50 to 88 mV at ff_hot,
   where the return overshot the 5 mV threshold and fired HIT again (chan, ff_hot). Once HIT had
   fallen, the servo also took in the undershoot and moved the baseline. An 8 fF MIM capacitor
   from OUT to the common source lets the common source follow OUT without lag (the out side
   carries the tail during a hit, so the capacitor takes nothing from the discharge), and the
   servo hold is stretched by about 0.5 us after HIT falls. chan then gives one pulse a hit and
   a baseline within 0.3 mV of its pre-hit value 4 us later at every corner, with 53.7 deg of CSA
   margin at ff_hot. I_dis (the IN-side current at balance) is 20.6 nA with 4.6% sigma over 20
   mismatch samples at tt (own operating point with 10 nA leakage), against 3.7% for the 30 um2
   pair.

Dispersion with the faster CSA
   Before the CSA's input was resized to 56/0.25 with about 30 fF on OUT, the calibrated
   thresholds spread 75 e- rms over the 20 samples at tt (697 to 947 e-, cal at commit 656d4d1),
   against the 60 e- limit and about 23 e- of quantization. With the slower rise of the resized
   CSA they spread 45.5 e- (cal in the CI run at commit 7b5c6f2). Why the rise matters is a guess,
   not measured: a faster pulse sees less first-stage gain in the discriminator, so more of the
   later stages' offset reaches the input than the calibration, which works at DC, trims.

Faster start-up of the pair's bias
   Removing the 0.2 pF MIM on ib_krum and the 0.8 pF capacitor on the tail gate, and shortening
   the tail and its diode to 10/2, was meant to bring the pair's tail up sooner at ss_cold. It
   put the baseline 20.2 mV off at the first vote in chan0 at tt (19.7 mV without the MIM alone),
   because the MIM to vss starts the reference mirrors on and the tail-gate capacitor steadies the
   loop through the tail replica. Both stay. With the 3/1 pair and its lead capacitor chan0 gives
   0.28 mV at ss_cold.

ToT of 20 fC above its window
   With I_dis at 19.8 nA the ToT of 20 fC was 1107 ns in chan at tt, over the 1100 ns limit. The
   ToT keeps an offset of about 85 ns (tot, tt: 187 ns at 2 fC with a slope of 50.6 ns/fC),
   mostly the pair's small-signal return through the last 140 mV and the discriminator's trailing
   delay near the 5 mV threshold. The tail reference units are 4% shorter, so I_dis is about
   20.6 nA and the ToT of 20 fC is 1067 ns at tt.

Reference front end on a floating VREF
   After the channel, sensor and references moved into one bench subcircuit, the chan bench's
   settled reference front end was left on a top-level VREF node that nothing drove, so its OUT
   sat near 0 V and every baseline comparison read about 600 mV. The reference now has its own
   VREF source.

Degenerated CSA load
   The PMOS load was given a poly resistor in its source, so that its noise current falls towards
   4kT/R. A 14.5/2 load with 23 kOhm, its cascode gate moved to the load gate and a reference
   resistor 36 times larger left the load gate at 0.10 V at ss_cold. The reference sink went into
   triode and the load carried 7.8 uA, because this long pfet needs a Vsg of 1.32 V there. A 20/0.15
   load (Vsg near 1.0 V at ss_cold) with 20 kOhm, a 0.55/0.2 reference diode with 0.7 MOhm and a
   300 kOhm shift that puts the cascode gate 0.1 V below the load gate held 11.9 uA at tt (11.7 at
   ss_cold, 13.1 at ff_hot). The load's share of the ENC fell from 81 to 52 e- at tt and the ENC
   from 244.9 to 236.5 e- (219.7 at ss_cold, 252.3 at ff_hot). Phase margin, tot, chan and power
   held, but the open-loop gain fell from 64 to 53 dB at tt and 47.7 dB at ff_hot, because a short
   cascode over a short load has little output resistance. chan0 at ss_cold put the baseline 7.0 mV
   off at the first vote (0.28 mV before), with OUT 170 mV below VREF near the end of SETTLE and
   the servo hold wound up to 1.03 V. A 0.8 pF load-gate filter in place of 3 pF left 0.81 mV, and
   0.25 pF left 0.76 mV and raised the ENC at ff_hot to 261 e-. That the slower load gate sets the
   windup is a guess, since the servo was not probed beyond its hold node. The load was not kept.

Reference density of the degenerated load
   The current ratio follows the two resistors only while the diode and the load have the same Vsg.
   A 0.55/0.15 diode sat 0.08 V below the 20/0.15 load and gave 8.1 uA, a 0.55/0.3 diode sat 0.08 V
   above it and gave 15.6 uA at tt (18 uA at ff_hot). The 0.55/0.2 diode gave 11.9 uA.

Long PMOS cascode
   A 40/0.3 cascode over the 20/0.15 load left the load 25 mV of Vsd at tt, because the pfet
   threshold rises steeply with L. The cascode stays 20/0.15.

Headroom of the pair tail
   The pair's common source sits at 0.10 V at ss_cold (0.17 V at tt, 0.23 V at ff_hot), and the
   40 nA tail runs there in weak inversion with a vdsat of 35 mV. A source resistor or a more
   strongly inverted tail, either of which would lower its share of 63 e-, has no room at
   ss_cold, so the tail was left as it is. This was read from the operating point and not
   simulated as a change.

ENC of the charge amplifier
   The table gives the ENC (e- rms, enc bench) of each step on the degenerated load above, then on
   the first load. The split is at tt and lists the input device (white and 1/f), the load with its
   resistor, and the parallel sources.

   ======================================  =====  =======  ======  =====  =====  ====  ====  ========
   design                                  tt     ss_cold  ff_hot  white  1/f    load  pair  leakage
   ======================================  =====  =======  ======  =====  =====  ====  ====  ========
   80/0.25 input, 12 uA, first load        244.9  225.3    268.3   145.3  71.3   81.4  95.8  74.3
   degenerated load                        236.5  219.7    252.3   145.6  70.8   51.5  96.0  74.8
   and 14 uA                               233.0  216.5    248.1   142.7  71.2   51.2  94.8  73.7
   and a 56/0.25 input                     230.9  215.4    244.9   138.1  79.0   49.0  94.1  72.9
   and 55 fF on OUT                        228.3  213.7    242.5   124.5  78.0   44.0  99.1  77.7
   and 100 fF on OUT                       230.0  215.8    243.9   116.7  77.8   41.2  103.4 82.0
   first load, 56/0.25 input               241.9  223.6    263.8   140.3  79.2   77.8  95.1  73.6
   and 55 fF on OUT                        239.8  221.4    263.0   127.5  78.6   70.6  100.8 79.1
   and 30 fF on OUT (kept)                 239.9  221.6    262.7   133.0  78.8   73.6  98.0  76.4
   ======================================  =====  =======  ======  =====  =====  ====  ====  ========

   The 14 uA step drew 38.5 uW at tt. The 100 fF load peaked at 51.0 ns at tt and the 55 fF load on
   the first load at 52.6 ns at ff_hot, so neither was kept. The kept design peaks at 45.7, 41.6
   and 49.0 ns, keeps 58.8, 67.3 and 53.1 deg of CSA margin, draws 35.35 uW at tt and passes tot,
   chan and chan0 at all three corners.

   The sources outside the CSA (pair, tail, discharge, servo, leakage, neighbour and bias) add up
   to 166 e- at tt and 178 e- at ff_hot on their own. With the input device's 1/f noise (79 and
   84 e-), that leaves 80 e- at tt and 38 e- at ff_hot for the CSA's white noise, which is now 155
   and 174 e- (input device, load and bias lines). The CSA's share falls at best as the square root of
   its current, so at tt it would need almost four times the current and at ff_hot about twenty
   times, far beyond the 40 uW limit. The row can be met only by lowering the noise
   at IN, which the pair, the leakage and the servo source set. The ENC row stays open at every
   corner.

Benches of the drawn core
-------------------------

The benches added after the review of the drawn core found the failures below. Figures come from
the CI run of 484c97a unless another run is named, with disc, trimdac and replica extracted and
csa, krum and bias on their schematics. The first vote at ss_hot and the search decisions are
mended. Each of the others is open, and its row is listed in signoff/pending.

First vote at ss_hot
   At ss, 1.62 V, 70 C the baseline at the first vote lay 0.54 mV off its settled value with no
   leakage (chan0) and 0.40 mV with 20 nA (chan), against a check of half an LSB (0.40 mV), in
   the CI run of 6809ce2. With no leakage OUT rails high from about 4 to 7 us, is still 27 to
   91 mV high at 8 to 10 us, and moves by about 50 mV when SETTLE ends at 12.2 us. The servo in its
   normal mode then took the rest down with a time constant near 3 us (2.30 mV at 20 us, 1.17 mV
   at 22 us). With the hit-edge kicks of the servo removed (below) the same benches give 0.36 and
   0.29 mV at ss_hot.

Ringing while SETTLE is high
   The servo loop in the SETTLE mode keeps 99.9 to 103.6 deg at its balance point, at 0 and 20 nA
   and at every corner (csa_ac). chan at tt still rings at about 3 MHz (a period of 0.33 to
   0.35 us) with 25 to 35 mV of amplitude from 7.1 to 9.5 us, while OUT sits 90 to 160 mV above
   its settled level. The ring does not decay, so it is a large-signal cycle away from the point
   at which csa_ac opens the loop. A guess is the start-up injector, which conducts only while
   OUT is well above VREF and is idle at the balance point. No row measures the loop with the
   injector conducting yet. The ring is the same after the servo change below (scratch run of
   chan at tt).

Search decisions on a kicked servo
   In the CI run of 6809ce2 the dispersion was 60.01 e- against at most 60 (cal at tt, 20
   samples), and in 6 of the 20 samples the search decided one bit unlike the settled decision
   at the same trial code. Re-run with more nodes saved (search deck of sample 10), each HIT edge
   during calibration moved n_ref by up to 7.6 mV and the ib_servo gate line by about 6 mV,
   because the timer's feed swung its drain by 0.86 V and the stretch sink on n_ref swung its
   drain by the supply. The transconductor's common source moved by 4.8 mV, v_filt by 1.8 mV and
   v_hold by 3.8 mV, although the hold stays off while CAL is high, so OUT drifted by 1 to 2 mV
   through the vote of the next bit. With the vote moved to 192 cycles after each code change
   (short logic build, scratch runs of six of those samples) four of them ended at the code whose
   DC trip point lies in the expected band, so the error came from the drift, not from the
   decision itself. The stretch sink now has a diode of its own and the timer's feed current is
   dumped to VSS while HIT is low. The same search deck then showed no step of v_filt at a HIT
   edge, and 4 of 19 samples decided a bit unlike the settled decision (scratch run of cal at tt,
   other mismatch draws because the servo has three more devices), and the dispersion came to
   52.7 e- (CI run of 484c97a).

Crosstalk into the neighbour
   With a neighbour that has its own discriminator at the same threshold (xtalk), a 2 fC hit
   puts 1277 e- equivalent on the neighbour's OUT at tt and 1344 e- at ff_hot, 11.6 and 11.9% of
   the hit, and fires it. At ss_cold and ss_hot the peak is as large but too short for the slower
   discriminator. The neighbour's pulse is bipolar (+12.1 mV at 23 ns and -10.7 mV at 97 ns for
   2 fC at tt, scratch run of xtalk at 13906c2). After 10 and 20 fC the neighbour fires a second
   time 20 to 60 ns after the channel's HIT falls, when IN steps back by about 1.8 mV as OUT
   leaves the CSA's low-gain region near 1.66 V (same scratch run, with IN saved).

Kick of the servo's hold
   OUT drops 4.8 to 5.4 mV within 5 ns of HIT rising and jumps 3.2 to 4.0 mV when the hold
   releases 492 to 538 ns after HIT falls (dpulse). The baseline from 0.5 to 2 us after a 1000 e-
   hit therefore lies 3.9 to 4.7 mV off. Before the hit-edge kicks of the servo were removed, the
   offset was 2.5 to 4.3 mV, and a 650 e- hit 0.6 or 1 us after the first hit's HIT fell fired at
   tt and ff_hot (scratch runs of dpulse at 13906c2); it fires at no corner now. The remaining
   kicks line up with the edges of the switched pass gate. A run with the hold input tied low was
   not made here.

Undershoot after a hit
   OUT falls 21.7 mV below its baseline after 2 fC and 59.4 mV after 20 fC at tt, and 83.8 mV
   after 20 fC at ff_hot (tot). The runs do not split the cause. A guess is the lag of the
   Krummenacher pair's common source behind OUT at the end of the discharge.

Pulse 2 mV past the threshold
   A pulse of 20 ns rise and 60 ns return that peaks 2 mV above VTH leaves HIT low at every corner
   (disc). The discriminator needs 109 to 148 ns at 2 mV overdrive, longer than the pulse stays
   above VTH.

Layout
------

Figures in this section come from `signoff run` of the block's own configuration, on the drawn
and extracted block, unless a schematic run is named.

Slow first floor plan of the discriminator
   The first disc floor plan put the second stage above the mirror row and ran pa and pb on
   parallel metal4 0.5 um apart for 40 um. The extracted delay at 10 mV overdrive was 101.7 ns at
   tt against 63.0 ns on the schematic (disc_alone bench). Deleting one net's wiring capacitors at
   a time in the extracted netlist put 10.7 ns on pa and pb (12.9 fF each, 6.7 fF of it between
   them), 7 ns on o2 and the mirror node and 3.5 ns on da and db. The second stage now sits beside
   the cascodes, with pa on metal3 and pb on metal4 apart.

Short resistor segments
   Loads drawn as 20 segments of 20.5 um and the clamp as 40 of 15 um gave 104.9 ns at tt. Each
   joint carries about 1.9 fF of head and pad, so the resistors acted as distributed RC lines
   (19 ns in all). They are now 5 segments of 82 um and 8 of 75 um.

Load on the discriminator's gain node
   The node second, pulled up only by the 250 nA xsource, cost about 7 ns per fF at ff_hot. The
   guard ring strip that the generator draws 0.37 um beside a drain strip added about 0.3 fF. The
   devices on second (xsource, xgain and the inverter) now have no rings of their own and second
   runs on metal1 under the inverter gates, which took it from 2.57 to 2.04 fF and the delay at
   ff_hot from 98.2 to 93.4 ns. Moving hit onto metal1 raised its coupling to second from 0.14 to
   0.18 fF and the delay to 93.95 ns, so it was left on metal2.

Discriminator drawing rules
   Abutted rings of different heights put the shared strip's contacts out of line (licon.2), so
   the second device of such a pair is drawn with `glc 0`. An upright via1 pad on a 0.15 um gate
   came 0.11 um from the source and drain strips (met1.2) and is turned across. Wires with flush
   ends left 0.15 um notches at corners (met3.1, met4.1) and now have square ends. The well bridge
   between two ringless PMOS devices left a notch (nwell.2a) until it spanned both wells.

Abutted guard rings
   Replica pieces whose generator tap rings overlapped gave Magic mcon.2 errors at the shared ring
   column and metal1 spacing errors between the guard strips. The rings now stand 0.3 um apart and
   their guard strips are joined by metal1 in the top cell.

Metal3 left in a via stack
   A stack from metal1 to metal4 leaves a 0.37 x 0.38 um metal3 pad, under the 0.24 um2 minimum
   area (met3.6). The shared via step now widens metal3 to 0.5 x 0.5 um in every stack that
   passes through it.

Trunk beside the MIM
   The via pad of the replica's VTH trunk stood 1.335 um from the MIM's capm layer, against the
   1.34 um of capm.11. The trunk was moved clear of the capacitor.

Rings joined only through the substrate
   LVS of the replica refused the mirror loads and the cal inverter's NMOS, whose guard rings
   reached vss only through the substrate. A metal1 bar along the load rings joins them.

Unused gate pads
   A short device's unused gate contact pad (0.29 x 0.23 um) is under metal1's minimum area. The
   pads are widened in the replica, and the trim DAC draws long devices with `topc 0` or `botc 0`,
   because at l = 20 the generator's pad runs the whole gate length.

Bench vectors lost between analyses
   The replica's own loop bench lost the vectors of its first ac analysis after the second ("no
   such vector as loop_db"). They are now made before the first analysis, as in the other benches.

Point-symmetric unit order
   A first search for the trim DAC's unit order kept every bit point-symmetric about the centre.
   It has no exact quadratic balance for the 8-unit groups, because four pairs whose x^2 add up to
   16 must all sit at |x| = 2. Letting each group be asymmetric with its centroid still on the
   centre tile gave the order that is drawn.

CSA loop with the drawn discriminator
   With the three blocks extracted, the CSA loop kept 47.8 deg at ff_hot against 53.1 on the
   schematic, the peaking time rose from 49.0 to 53.3 ns, and chan at ss_cold put the baseline
   0.40 mV off at the first vote (CI run of 822289b, one error). Without the discriminator on
   OUT the loop keeps 73.5 deg (csa_ac at ff_hot with its input pair cut from OUT, scratch run),
   so the discriminator costs 20 deg on the schematic and 25 extracted. Its input admittance at
   5 MHz, ff_hot, is -0.77 uS and 60 fF extracted against -0.39 uS and 43 fF on the schematic:
   the pair's common source lags, so the input shows a negative conductance, and the extracted
   source net carries 139 fF (the pair's n-well 64 fF, each drain line 30 fF). Deleting those
   capacitances from the extracted netlist gave back 4 deg, and removing the 30 fF load only
   0.9 deg. A resistor in series with the load capacitor adds a positive conductance at OUT.
   With 1.3 Mohm of res_xhigh_po and an 80 fF MIM the loop keeps 58.4 deg and the peak is
   49.3 ns at ff_hot, and chan at ss_cold puts the baseline 0.32 mV off (scratch runs of csa_ac,
   enc and chan). The same network in res_high_po peaked at 50.5 ns, because the kit's model
   puts half of each resistor's 86 fF on its ends. Ideal resistors of 1 to 3 Mohm in the same
   place changed the ENC by less than 1 e-, so the model's treatment of the high-sheet
   resistor's noise does not matter here.

Discriminator slowed by its wiring
   At a 250 nA bias unit the drawn discriminator took 83, 77 and 93 ns at 10 mV overdrive (tt,
   ss_cold, ff_hot, disc_alone bench) against 63, 60 and 69 ns on the schematic, and 141 / 176 ns
   to rise and fall at 2 mV at tt against 103 / 130 ns (disc bench). A hit near the threshold is
   shorter than that, so the calibrated thresholds rose to 903 to 1134 e- and their dispersion to
   69.5 e- rms (CI run of 95e7c52), although the calibration itself kept every search start within
   0.01 mV. Four cal samples at tt gave 68.5 e- rms at 250 nA and 35.9 e- rms at 330 nA (thresholds
   759 to 847 e-), in scratch runs that took the extra current from one wider unit so that the
   mismatch draws stayed the same, and the 330 nA unit brings the delays at 10 mV back to 49 /
   60 ns at tt and 51 / 65 ns at ff_hot. The unit is now 330 nA, two more 40 nA units in the bias, which adds 1.1 uW at tt (CI run of
   0fb1b74).
