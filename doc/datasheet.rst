boctrim datasheet
=================

boctrim is a single readout channel for a hybrid pixel detector in SKY130. A cascoded charge
amplifier integrates the sensor charge on a 10 fF MIM capacitor, a Krummenacher pair discharges it
at a constant I_dis of about 20 nA, and a discriminator marks the time over threshold, so that
ToT = Q/I_dis plus an offset of about 83 ns at tt. The offset changes with process, supply and
temperature: it is 78 ns at ss_cold, 100 ns at ff_hot and 109 ns at ss_hot, so a conversion of ToT
to charge that uses the tt offset is off by about 0.5 fC at ss_hot. These are least-squares fits of
ToT against charge from 2 to 20 fC at 10 nA leakage, from the tot bench at the four corners at
commit fa36fca (discriminator, DAC and replica extracted, the other blocks schematic). A separate
low-pass servo takes the sensor leakage (0 to 20 nA) at the input, so the discharge current and the
baseline do not depend on it. The servo's input is held while HIT is high after calibration and for
about 0.5 us after it falls, so a hit does not move the servo. The hold's switch kicks OUT by 3 to
5 mV at each edge of HIT (see Known limitations).

At power-up a successive-approximation controller trims the threshold with the input quiet. The
trim current flows through R_TRIM = 32 kOhm in the feedback of a replica transconductor that holds
the DAC's summing node, so VTH = Vsel + R_TRIM·I_LSB·(code − 16) with one step of 0.8 mV. The
discriminator's input pair never carries trim current.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - analog and logic supply
   * - IN
     - analog in
     - about 0.60 V at tt
     - sensor input; signal and leakage current leave IN
   * - IREF
     - analog in
     - 1 uA into the pin
     - reference of every bias current
   * - VREF
     - analog in
     - 0.60 V
     - baseline of OUT and the threshold reference during calibration
   * - VTHR
     - analog in
     - VREF + 5 mV
     - threshold reference after calibration, set so that a 1000 e- hit fires with about 1 mV of
       overdrive to spare
   * - OUT
     - analog out
     - baseline at VREF
     - charge amplifier output, for probing only
   * - HIT
     - digital out
     - CMOS
     - high while OUT is above VTH
   * - CODE[4:0], CAL, SETTLE
     - digital in
     - CMOS
     - trim code, threshold select (VREF while high) and servo start-up, from the controller
   * - CLK, RST_N
     - digital in
     - CMOS, 50 MHz
     - controller clock and asynchronous reset

Calibration sequence
--------------------

RST_N low holds CAL high, CODE at 16 and SETTLE high. After RST_N rises, SETTLE stays high for 512
cycles (10.24 us), in which the leakage servo's input filter is bypassed and its start-up injector
charges IN, so that the baseline settles after the supply ramp. The search starts after 1024
cycles. Each of the five bits, MSB first, is set on trial, left to settle for 64 cycles, and then
voted on by the synchronized HIT on every second cycle of the next 256. The bit is kept when at
least 64 of the 128 votes were high, because HIT high with CAL high means the threshold still lies
below the baseline. DONE rises and CAL falls after the last bit, 2624 cycles (52.5 us) after reset.
HIT can still be high when DONE rises, because the search ends with VTH at the baseline, within
about one step of it, and it falls only once VTH has moved up by VTHR − VREF after CAL falls, so a
readout ignores HIT until it first falls after DONE.

A configuration load (CFG_LOAD high for one cycle with CFG_CODE) writes the code, skips the search
and drops CAL. It never shortens SETTLE, and DONE waits for SETTLE to end.

.. list-table::
   :header-rows: 1

   * - Controller parameter
     - Value
     - Use
   * - WAIT_START
     - 1024 cycles
     - wait from reset to the first bit (256 in the cal bench, which starts settled)
   * - SETTLE_CYCLES
     - 512 cycles
     - servo start-up after reset (16 in the cal bench)
   * - BIT_WAIT
     - 64 cycles
     - settling of each trial code
   * - VOTE_CYCLES
     - 256 cycles
     - vote window, one vote every second cycle (8 in the cal bench)

Results
-------

The figures below come from one sign-off run at the four corners (tt at 1.8 V and 27 C, ss_cold
at 1.62 V and -20 C, ff_hot at 1.98 V and 70 C, ss_hot at 1.62 V and 70 C), made by the CI script
in a clean clone at commit 484c97a. The discriminator, trim DAC and replica are simulated from
their extracted layouts (capacitance only), the other blocks from their schematics. README.md
holds the full table with every corner and the project's own rows. The ENC is an estimate from
.noise, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical (tt)
     - Worst corner
     - Limit
   * - ENC at 10 nA leakage
     - 235.3 e-
     - 256.8 e- (ss_hot)
     - 200 e-
   * - Peaking time
     - 44.0 ns
     - 49.2 ns (ff_hot)
     - 50 ns
   * - ToT of 20 fC after calibration at 20 nA
     - 1077 ns
     -
     - 900 to 1100 ns
   * - ToT INL, 2 to 20 fC
     - 1.31%
     - 2.58% (ss_hot)
     - 4%
   * - Threshold dispersion after calibration, 20 samples
     - 52.7 e-
     -
     - 60 e-
   * - Trim range over pre-trim spread, 20 samples
     - 8.55
     -
     - at least 5
   * - Trim step DNL, 20 mismatch samples
     - 0.188 LSB
     - 0.211 LSB (ss_cold)
     - 0.5 LSB
   * - Baseline shift, 0 to 20 nA
     - 1.43 mV
     - 1.87 mV (ss_hot)
     - 50 mV
   * - Phase margin, CSA loop
     - 66.3 deg
     - 63.1 deg (ff_hot)
     - 50 deg
   * - Phase margin, servo loop at 20 nA
     - 63.4 deg
     - 58.3 deg (ff_hot)
     - 50 deg
   * - Phase margin, replica loop, codes 0, 16 and 31
     - 58.7 deg
     - 53.9 deg (ff_hot)
     - 50 deg
   * - Analog power with IREF
     - 36.5 uW
     -
     - 40 uW

The drawn discriminator takes 52 ns to rise and 64 ns to fall at 10 mV of overdrive and 106 and
124 ns at 2 mV (tt, disc bench of the same run). A 1000 e- hit peaks about 9.3 mV above the
baseline at tt, and it fires the discriminator for VTHR up to VREF + 6.0 mV (`make vthr-sweep`).

.. image:: plots/tot_tt.png

.. image:: plots/power_up_tt.png

Known limitations
-----------------

The ENC misses its limit at every corner. A 2 fC hit fires the neighbouring channel at tt and
ff_hot, because about 12% of each hit's signal reaches the neighbour's OUT. OUT undershoots its
baseline by 22 mV after 2 fC and by up to 84 mV after 20 fC, and the hold's switch leaves the
baseline 3.9 to 4.7 mV off from 0.5 to 2 us after a hit. The discriminator does not fire on a pulse
that peaks only 2 mV above VTH, and it draws 2.76 uA against a budget of 1.0 uA. While SETTLE is
high OUT rings at about 3 MHz before it settles. A 3 um2 Krummenacher pair spreads I_dis by 4.6%
sigma over 20 samples, against 3.7% for the 30 um2 pair of the plan, which could not follow OUT
back down after a hit. Every row that is still open is listed in signoff/pending with its reason.
