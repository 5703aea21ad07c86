Design review
=============

The architecture plan was reviewed against the specification before any circuit was drawn. Each
fault below was shown with a worked failing case, and the plan was changed before design started.
No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the leakage taken by the Krummenacher pair, the pair runs unbalanced at DC. At 20 nA the
       baseline moves by about 40 mV (46 mV at 70 C) and the discharge current drops to
       (I_K - I_L)/2, so 20 fC gives a ToT of 1.33 us at 10 nA.
     - serious
     - A separate low-pass servo with its own 0 to 30 nA source at IN takes the leakage. The pair
       stays balanced and I_dis = I_K/2.
     - base, tot, chan at 20 nA
   * - R2
     - The trim reach above VREF (18 mV at code 31) was smaller than the baseline shift of a
       20 nA pixel, so such a pixel rails at code 31. At 10 nA about 14% of pixels rail.
     - serious
     - The servo removes the shift at its source, which leaves 3 sigma of reach at 20 nA.
     - chan (a railed code is an error), cal, trim_cover goal
   * - R3
     - With VTHR 16 mV above VREF, code 0 puts VTH below the baseline in most samples. HIT is then
       high with no charge and the code 0 bisection finds no crossing.
     - serious
     - The pre-trim and range bisections run with VTHR at VREF + 45 mV, so every trip point lies
       above the baseline.
     - cal (pre_e, range_e)
   * - R4
     - Electrons were converted with the ideal q/Cf. The 36 ns pair decay leaves 52 to 65% of it at
       the peak, so one 1.2 mV LSB was 115 to 145 e- and its quantization alone 33 to 42 e-.
     - serious
     - LSB of 0.8 mV (R_TRIM 32 kOhm), VTHR set from the measured gain, pre-trim spread budget of
       3 mV, bias mirrors sized for 1% spread of I_dis.
     - cal (dispersion), enc (gain from its transient)
   * - R5
     - A majority of 16 correlated HIT samples leaves a decision error of 53 to 95 e-, which a
       noiseless transient never shows. A HIT bridge with an unknown band passes x into the logic.
     - serious
     - 128 votes on every second cycle after a 64-cycle settle, bit kept at 64 or more. The HIT
       bridge has a single switching level, and the model adds the vote error.
     - chan, cal, logic bench and reset test (pending), model (pending)
   * - R6
     - A servo slow enough for ToT at 20 fC (3.5 us or more) needs about 31 us to settle after the
       supply ramp, longer than the 20.5 us wait, so the first bit is decided on a moving baseline.
     - serious
     - The servo tail is bounded during a hit and boosted while SETTLE is high, for the first 512
       cycles after reset.
     - chan (supply ramp, calibration and hits in one run)
   * - R7
     - 8 uA in a 20/0.5 NMOS input gives about 222 e- at 70 C once 1/f and parallel noise are
       added.
     - serious
     - Input device at 12 uA, its type and size chosen on the enc bench with 1/f noise. Power
       budget 35 uW, ENC budget 180 e-.
     - enc at every corner, power
   * - R8
     - The cal run was costed below chan although it held the same wait and search, and planted
       faults rerun their rows at every corner, so a 2-core CI run could pass its time limit.
     - serious
     - cal starts from the settled operating point with WAIT_START = 64 and bisects by
       configuration load in short transients. Planted faults aim at short benches.
     - CI wall time

A second reading of the plan found two cases in the power-up sequence. Both held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With no leakage, the servo source starts far from its balance and its gm falls with its
       current, so the loop is slowest where it has most to settle. The search then trims to a
       baseline that later moves by several millivolts, and neither chan at 20 nA nor cal from a
       settled operating point sees it.
     - serious
     - A fixed 5 nA sink at IN keeps the servo source above 5 nA, the servo starts fully on, and
       chan compares OUT at the first vote with an identical front end on a steady supply, at
       20 nA and with no leakage.
     - chan (channel at 20 nA, channel_no_leakage)
   * - S2
     - A configuration load 10 cycles after reset would end SETTLE with it, before the servo has
       taken up the leakage. HIT then stays high for tens of microseconds and a trim scan reads
       false results.
     - serious
     - A load skips only the search. SETTLE has its own counter from reset, and DONE rises only
       after SETTLE has ended.
     - logic bench (load 10 cycles after reset)

Review of the first cut
-----------------------

The first cut was read as a netlist and from the waveforms of its sign-off run (schematic, tt, 20
cal samples, chan at three corners). Six faults were found. Each is listed with the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - The search ran on a moving baseline. In cal, OUT stood 9 to 18 mV above its settled value
       at the first vote and drifted 2 to 14 mV during the search, so 11 of 20 samples ended at
       code 30 or 31. The boost came from a second transconductor with its own offset, released
       before it had settled, and the slow loop then needed about 22 us to recover.
     - The servo keeps one transconductor with one tail in both modes. Its normal loop is fast
       enough to settle before the first vote, because a hit no longer disturbs it (C6). cal
       searches from the settled state in which it measures and fails a sample whose OUT at the
       first vote and at the steps differ by more than half an LSB.
     - cal (first_vote_mv), chan and chan0 at every corner (baseline at the first vote)
   * - C2
     - The pre-trim spread was three times too wide for the trim. Settled OUT minus VREF had a
       sigma of 12.7 mV against a reach of -12.8 to +12 mV, because the servo's pair (1x4 um2) and
       mirror (1x1 um2) were tiny.
     - Servo pair and mirror of about 40 um2 a device.
     - cal (pre_e, range_e), trim_cover goal
   * - C3
     - ENC was 257 e- at tt. The current sources at IN ran in weak or moderate inversion, the CSA
       load had a high gm, and the peak was only 0.6 q/Cf.
     - Sources at IN long and strongly inverted with filtered gate lines, a filtered CSA bias,
       no pedestal sink, and enc prints its ENC split by source. The ENC is still over its limit
       (239.9 e- at tt, 262.7 at ff_hot) and stays open.
     - enc at every corner
   * - C4
     - The CSA loop had 53 deg at tt and 45 deg at ff_hot, with 54 ns of peaking. The pair's
       return (about 47 ns) sat on the CSA rise, and the discriminator's 192/0.25 pair loaded OUT.
     - A smaller discriminator pair (112/0.25) and a crossover set by the CSA rather than a
       longer return.
     - csa_ac and enc at every corner
   * - C5
     - ToT of 20 fC was 1311 ns. The pair split 16/20 nA at balance because its drains sat at IN
       and at VDD, and the discriminator took 78 ns at 5.5 mV of overdrive.
     - A pair whose out-side drain a cascode holds at the level of IN, so I_dis is the half
       tail. VTHR is set from the measured gain with margin for the discriminator's overdrive.
     - chan (tot20_ns), tot, disc (delays at 2 and 10 mV)
   * - C6
     - A 20 fC hit left the baseline 6.6 mV low, recovering at 0.2 mV/us, because the servo
       integrated the whole pulse.
     - The servo input is sampled and held while HIT is high after calibration.
     - chan (baseline 4 us after each hit)

Review of the front-end change
------------------------------

The rework of the servo and the Krummenacher pair changed the architecture, so the plan for it was
read once more against the specification and the architecture alone, before it was built. The
reviewer worked each case by hand and with single-device runs at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The servo transconductor had no room for its tail at ss_cold. A PMOS pair with its gates
       at 0.6 V leaves the tail 0.07 to 0.17 V at 1.62 V, too little for the SETTLE boost, and
       the hold node could not slew to its working point within SETTLE.
     - serious
     - An NMOS pair in its own p-well with its bodies on the common source, and no boost. The
       tail keeps 0.16 V at ss_cold.
     - chan and chan0 at ss_cold, base at every corner
   * - F2
     - A servo time constant of 6 to 29 us, not the 2 to 4 us planned, so the first vote could
       fall on an unsettled baseline. The loop is C_hold/(gm_ota·gm_src·R_K), and a strongly
       inverted source has little gm.
     - serious
     - A smaller hold capacitor (0.5 pF) with a 1.5 MOhm zero resistor and a 120 nA
       transconductor tail in every mode, which gives a recovery time constant near 2 us with no
       leakage. cal searches from the settled state with SETTLE low.
     - chan and chan0 (baseline at the first vote), cal (first_vote_mv)
   * - F3
     - Switching the servo input to VREF during a hit is no hold: the transconductor then drives
       gm·Vos into the hold node for the whole hit, about 1 mV of baseline at 3 sigma.
     - moderate
     - The input is sampled instead. OUT reaches it through a low-pass, and the low-pass is
       opened while HIT is high, so the input keeps the filtered pre-hit baseline.
     - chan (baseline 4 us after each hit)
   * - F4
     - With HIT held high at rest after calibration (a trim scan at code 0), the held servo could
       drift until OUT left the range of every code, and the pixel stayed dead.
     - moderate
     - A held input has no offset current to ramp on. A timer also releases the hold after
       about 2.5 us, so a HIT that stays high cannot freeze the servo. The hold outlasts HIT by
       about 0.5 us, so the servo does not take in the return of OUT after a hit.
     - not run as its own case; the timer is exercised by the 20 fC hit in chan
   * - F5
     - Switching the servo input to VREF dumps the input gate charge (56 to 63 fC) on VREF, a step
       of several millivolts that every channel on VREF would see.
     - moderate
     - VREF is never switched. The replica that biases the input low-pass returns its own
       current to VREF, so VREF carries no net current.
     - chan (VREF behind 10 kOhm and 10 pF, as in every bench)
   * - F6
     - The Krummenacher tail keeps only 0.14 V at ss_cold once the body effect is counted.
     - moderate
     - Pair bodies on the common source (isolated p-well), a wide tail in weak inversion, no
       degeneration.
     - enc, tot and chan at ss_cold
   * - F7
     - The parallel noise at IN was budgeted at 2q x 20 nA but adds up to 2q x 25 nA or more,
       which leaves no margin for the 200 e- row at the worst corner.
     - serious
     - No pedestal sink (the discharge source runs 5 nA below I_K/2), strongly inverted sources,
       and the split printed by enc for every attempt.
     - enc at every corner
   * - F8
     - Lengthening tau_K to move the pair's zero below the CSA crossover would cost peaking and
       raise the parallel noise.
     - moderate
     - tau_K is chosen for noise and peaking, and the margin comes from a smaller load on OUT.
     - csa_ac and enc at every corner
   * - F9
     - The cal search held the whole 128-vote SAR and about 40 bisection runs per sample, over
       100 CPU-minutes a corner.
     - moderate
     - Four votes a bit in the cal build, the search from the settled state, and no second
       front end in chan.
     - CI run time
   * - F10
     - A 40 um2 servo pair would give 2 to 4 mV of offset by scaling the first cut, not 1.1 mV.
     - minor
     - Measured on 20 samples before the channel was rejoined.
     - cal (pre_e)
   * - F11
     - HIT now runs to krum beside IN. About 90 aF of coupling equals the 1000 e- threshold.
     - minor
     - A 10 aF coupling estimate from HIT to IN in the channel netlist.
     - chan, tot
   * - F12
     - A hold capacitor to VSS under a source that works from VDD turns supply steps into
       baseline steps.
     - minor
     - The hold capacitor goes to VDD, and the source gate has no separate filter.
     - base, chan
   * - F13
     - The ENC split named parts that added up to 246 of 257 e-.
     - minor
     - enc prints every device's share in groups, with the rest as "other". The groups add up to
       the total in quadrature, and the split fails otherwise.
     - enc

The pair of the plan (30 um2 devices) was built and then given up. Its common source could not
follow OUT back down after a hit, and OUT fell 170 mV below its baseline after 10 fC (chan, tt).
The pair now has 3 um2 devices, an 8 fF capacitor from OUT to the common source and a tail 4%
stronger, and the servo hold outlasts HIT by about 0.5 us. I_dis then spreads 4.6% sigma over 20
samples at tt, against 3.7% for the 30 um2 pair. doc/failures.rst records each step with its run.

Review of the drawn core
------------------------

With disc, trimdac and replica drawn and extracted, the channel was run where no row looked: at
points of the specification's range between the corners, with a neighbour that has its own
discriminator, with a second hit soon after the first, and with the ENC floor measured around one
kit input device in ideal surroundings. Thirteen faults were found. The benches and rows in the
last column now cover each of them at the four corners of the lock, and every one that the
present front end misses is listed in signoff/pending with its figure. The figures of those
benches at the four corners are in README.md, from the CI run of 484c97a.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The CSA's output load sits behind res_xhigh_po, a resistor outside the four devices that
       the specification allows.
     - Open. The front end is to be rebuilt with the specification's devices only.
     - LVS of the channel's cells and every bench, once the CSA is rebuilt
   * - D2
     - The ENC was called out of reach on an analysis that held the Krummenacher pair, the
       sources at IN, the CSA load and the 36 ns return fixed. Around one pfet 40/0.25 input at
       14 uA in ideal surroundings the floor is 115 e- at tt and 126 e- at ff_hot.
     - Open. A front end rebuilt toward those floors (pfet input, quiet sources at IN, a
       50 to 75 ns return), with a budget for every source.
     - enc (enc, its split by source) at every corner
   * - D3
     - The sensor leakage was a weak-inversion nfet, which the kit's model gives 1.6 times 2qI,
       so the leakage share of the ENC read 76 e- in place of about 60 e-.
     - A noiseless 10 nA source with a shot-noise resistor of 2kT/(qI) copied into IN.
     - tests/test_leakage.py (2qI within 2% at the tt and ff_hot temperatures), enc
   * - D4
     - Peaking reached 49.6 ns at ff_hot and 50.4 ns at ff, 1.62 V, 70 C, inside the range.
     - Open. Design budget of 45 ns at every corner of the lock.
     - enc (peaking) at every corner, ss_hot included
   * - D5
     - A 2 fC hit puts 9.7 mV on the neighbour's OUT against a threshold 4.7 mV above its
       baseline, so the neighbour fires. The bench neighbour had no discriminator.
     - A crosstalk bench whose neighbour is a whole channel at the same threshold. The front end
       that removes the crosstalk is open.
     - xtalk (crosstalk_2fc) at every corner
   * - D6
     - OUT rang at about 3 MHz while SETTLE was high, and the first-vote offset came within
       0.01 mV of its check between the corners. Only the normal mode's margin was measured.
     - The servo loop's margin is measured in the SETTLE mode at 0 and 20 nA. It is about
       100 deg at the balance point, where the start-up injector is idle, while chan still rings
       with OUT well above it. The loop with the injector conducting is not measured yet.
     - csa_ac (settle_pm), chan and chan0 at every corner
   * - D7
     - OUT falls 22 mV below its baseline after 2 fC and 55 mV after 20 fC, for about 0.3 us,
       so a hit in that window reads short.
     - Open. A return without overshoot, 5 mV at most.
     - tot (undershoot) at every corner
   * - D8
     - replica_ac held code 16 only. At code 31 the margin falls to 53.9 deg at ff_hot.
     - The loop is opened at codes 0, 16 and 31 and the row takes the worst.
     - replica_ac (replica_pm) at every corner
   * - D9
     - The dispersion (57.6 e-) was not split. Quantization explains 28 e-, and 250 to 470 e- of
       each calibrated threshold is the discriminator's dynamic overdrive, which a DC
       calibration does not trim.
     - cal prints the split by sample and checks each bit's decision against the settled one.
       The check found HIT edges kicking the servo during calibration, which the servo's stretch
       sink and timer feed no longer do. A faster first stage of the discriminator is open.
     - cal (dispersion and its stretch rows)
   * - D10
     - No row read the disc bench, a failed level measure passed, the 2 mV pulse test did not
       fire, and VTHR came from a sweep made before the blocks were drawn.
     - Rows on both delays and the pulse test, every measure checked, VTHR from a sweep on the
       extracted blocks (`make vthr-sweep`).
     - disc (disc_delay2, disc_delay10, disc_pulse) at every corner
   * - D11
     - The servo's hold kicks OUT by about 4.5 mV at each edge of HIT, so a 650 e- hit 0.65 us
       after a 1000 e- hit fires.
     - A double-pulse bench. A hold that does not kick is open.
     - dpulse (double_pulse_baseline) at every corner
   * - D12
     - The pair's isolated p-well was written as 1 fF where the kit's junction gives 5 to 7 fF,
       and tot at ff_hot fails with about 2 fF more.
     - Open. Each isolated well as the kit's junction at its area.
     - tot at every corner
   * - D13
     - The ENC and the first-vote offset are worst at ss, 1.62 V, 70 C, a point that no corner
       signed.
     - The lock has the corner ss_hot.
     - every row at ss_hot

Smaller findings and their handling:

- enc, base and csa_ac now drive the discriminator's reference through the replica at code 16
  and keep the channel's HIT-to-IN coupling, because they use the channel netlist itself.
- chan counts a pulse between its hit windows as an error, and power gives no figure while HIT
  is high at rest. power prints the supply current of every block.
- A HIT longer than the 2.5 us hold timer still releases the hold during the pulse. It belongs
  with the hold's redesign.
- The DAC's bit lines couple 13 to 21 fF into the unit gate line (read from the extraction, not
  simulated). No row looks at the code-change kick yet.
