boctrim datasheet
=================

boctrim is a single readout channel for a hybrid pixel detector in SKY130. A cascoded charge
amplifier integrates the sensor charge on a 10 fF MIM capacitor, a Krummenacher pair discharges
it at a constant I_dis = 20 nA, and a discriminator marks the time over threshold, so that
ToT = Q/I_dis. A separate low-pass servo takes the sensor leakage (0 to 20 nA) at the input, so the
discharge current and the baseline do not depend on it.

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
     - about 0.45 V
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
     - VREF + 1000 e- at the measured gain (about 9 mV)
     - threshold reference after calibration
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

RST_N low holds CAL high, CODE at 16 and SETTLE high. After RST_N rises, SETTLE stays high for
512 cycles (10.24 us), in which the leakage servo's input filter is bypassed and its start-up
injector charges IN, so that the baseline settles after the supply ramp. The search starts after
1024 cycles. Each of the five bits, MSB first, is set on trial, left to settle for 64 cycles,
and then voted on by the synchronized HIT on every second cycle of the next 256. The bit is kept
when at least 64 of the 128 votes were high, because HIT high with CAL high means the threshold
still lies below the baseline. DONE rises and CAL falls after the last
bit, 2624 cycles (52.5 us) after reset.

A configuration load (CFG_LOAD high for one cycle with CFG_CODE) writes the code, skips the search
and drops CAL. It never shortens SETTLE, and DONE waits for SETTLE to end.

.. list-table::
   :header-rows: 1

   * - Controller parameter
     - Value
     - Use
   * - WAIT_START
     - 1024 cycles
     - wait from reset to the first bit (64 in the cal bench, which starts settled)
   * - SETTLE_CYCLES
     - 512 cycles
     - servo start-up after reset (16 in the cal bench)
   * - BIT_WAIT
     - 64 cycles
     - settling of each trial code
   * - VOTE_CYCLES
     - 256 cycles
     - vote window, one vote every second cycle

Results
-------

The figures below come from schematic simulation only, in one sign-off run at the three corners
(tt at 1.8 V and 27 C, ss_cold at 1.62 V and -20 C, ff_hot at 1.98 V and 70 C), at commit b0be8b7.
README.md holds the full table with the corners. The ENC is an estimate from .noise, because
ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical (tt)
     - Worst corner
     - Limit
   * - ENC at 10 nA leakage
     - 257 e-
     - 278 e- (ff_hot)
     - 200 e-
   * - Peaking time
     - 53.8 ns
     - 62.5 ns (ff_hot)
     - 50 ns
   * - ToT of 20 fC after calibration at 20 nA
     - 1311 ns
     -
     - 900 to 1100 ns
   * - ToT INL, 2 to 20 fC
     - 2.76%
     - 3.22% (ss_cold)
     - 4%
   * - Trim step DNL, 20 mismatch samples
     - 0.14 LSB worst over all corners
     -
     - 0.5 LSB
   * - Baseline shift, 0 to 20 nA
     - 0.64 mV
     - 3.58 mV (ss_cold)
     - 50 mV
   * - Phase margin, CSA loop
     - 53.0 deg
     - 45.1 deg (ff_hot)
     - 50 deg
   * - Phase margin, servo loop
     - 89.6 deg
     - 89.3 deg (ss_cold)
     - 50 deg
   * - Phase margin, replica loop
     - 70.1 deg
     - 65.6 deg (ff_hot)
     - 50 deg
   * - Analog power with IREF
     - 34.9 uW
     -
     - 40 uW

.. image:: plots/tot_tt.png

.. image:: plots/power_up_tt.png

Known limitations
-----------------

The discharge runs near 16 nA rather than 20 nA, because the Krummenacher pair splits 16/20 nA at
balance (one drain at IN, the other at VDD), so ToT of 20 fC is 1311 ns at tt. The discriminator
takes 55 ns to rise at 10 mV overdrive and 96 ns to fall, so short pulses near 1000 e- pass unseen
and the calibrated thresholds lie between 145 and 4072 e-. Two of the 20 mismatch samples rail at
code 31. After the supply ramp, the baseline at the first vote is off by 44 mV at ss_cold and by
6.4 mV with no leakage at tt. Every such row is listed in signoff/pending with its reason.
