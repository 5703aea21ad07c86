# boctrim

boctrim is one readout channel of a hybrid pixel detector chip, designed at transistor level on
SKY130. It measures the charge of each hit by time over threshold (ToT = Q/I_dis with I_dis = 20 nA)
and sets its own threshold trim at power-up, so that a tester need not tune every pixel.

The trim is applied as a linear threshold step. The trim DAC never touches the discriminator's input
pair, whose trip point would then move by I_DAC/gm with a gm that changes with the code. Its current
flows instead through the resistor of a replica transconductor, so every step is R_TRIM·I_LSB
(0.8 mV) whatever the transistors do.

```
                 +------ Cf ------+
                 +-- krum pair ---+
                 +-- leak servo --+ <------------------------ HIT (hold)
   IN -----------+----- csa ------+--- OUT -----------+
   |                                                  | (+)
  Cdet 300 fF, 100 fF to neighbour, leakage         disc --- HIT ---> trim_sar
                                                      | (-)            |  |  |
   VREF, VTHR --> replica ------------- VTH ----------+     CAL <------+  |  |
                     ^                     SETTLE, CAL to krum <-------- +  |
                     +------ trimdac <---------- CODE[4:0] <----------------+
   IREF --> bias --> every block                   CLK, RST_N --> trim_sar
```

The leakage servo compares OUT with VREF through a sampled low-pass input. While HIT is high after
calibration, and for about half a microsecond after it falls, the input is held, so a hit does not
move the servo. The hold's switch still kicks OUT by a few millivolts at each edge of HIT (see
Results). The Krummenacher pair is small
(3 um2 devices) so that its common source follows OUT back down after a hit.

| block | file | function | layout |
|---|---|---|---|
| csa | cells/csa.spice | cascoded single-ended charge amplifier, NMOS 56/0.25 input at 12 uA, 10 fF MIM feedback, 80 fF load behind 1.3 MOhm | schematic |
| krum | cells/krum.spice | Krummenacher pair (40 nA tail, I_dis about 20.6 nA) and the leakage servo with its hold | schematic |
| disc | cells/disc.spice | differential discriminator, PMOS 112/0.25 input pair, two gain stages and an inverter, 330 nA bias unit | layout/disc.tcl, 5090 um2, 223 fF of wiring |
| trimdac | cells/trimdac.spice | 5-bit binary-weighted current DAC, 31 unit sinks and a 16-unit pedestal | layout/trimdac.tcl, 12955 um2, 1098 fF of wiring |
| replica | cells/replica.spice | OTA loop with R_TRIM = 32 kOhm, VREF or VTHR selected by CAL | layout/replica.tcl, 3007 um2, 289 fF of wiring |
| bias | cells/bias.spice | mirror bank fed by the 1 uA bench reference IREF | schematic |
| trim_sar | rtl/trim_sar.sv | successive-approximation search of the trim code at power-up | |

Areas and wiring capacitance are the figures (CELL.area_um2, CELL.wiring_fF) of the block's own
sign-off run in the CI run of commit 484c97a (the same as at 0fb1b74).

cells/channel.spice joins the analog blocks. The datasheet is doc/datasheet.rst, the design review
doc/design_review.rst and the record of design failures doc/failures.rst.

## Results

All figures of the table come from one `signoff run signoff/boctrim.toml`, made in a clean clone by
`.ci/run` at commit 484c97a (32.3 minutes on 8 cores, 244 CPU-minutes of user time for the whole
CI run). disc, trimdac and replica are simulated from their capacitance-only extraction, and csa,
krum and bias from their schematics. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C,
passives high), ff_hot (1.98 V, 70 C, passives low) and ss_hot (1.62 V, 70 C, passives high).
Rows marked "own" are the project's own, beside the specification's. Every missed row is listed in
signoff/pending with its figures and cause.

| row | limit | tt | ss_cold | ff_hot | ss_hot | status |
|---|---|---|---|---|---|---|
| ENC (enc, estimate from .noise, 10 nA) | at most 200 e- | 235.3 | 218.2 | 251.8 | 256.8 | missed |
| peaking time (enc) | at most 50 ns | 44.0 | 38.4 | 49.2 | 47.2 | met |
| ToT INL, 2 to 20 fC (tot, 10 nA) | at most 4% | 1.31 | 1.15 | 0.92 | 2.58 | met |
| trim DNL, 20 samples at each corner (dac) | at most 0.5 LSB | 0.188 | 0.211 | 0.170 | 0.170 | met |
| baseline shift, 0 to 20 nA (base) | at most 50 mV | 1.43 | 1.41 | 1.47 | 1.87 | met |
| CSA loop phase margin (csa_ac) | at least 50 deg | 66.3 | 73.3 | 63.1 | 71.1 | met |
| servo loop phase margin at 20 nA (csa_ac) | at least 50 deg | 63.4 | 68.0 | 58.3 | 66.1 | met |
| replica loop phase margin, worst of codes 0, 16, 31 (replica_ac) | at least 50 deg | 58.7 | 64.4 | 53.9 | 60.1 | met |
| analog power (power) | at most 40 uW | 36.5 | | | | met |
| ToT of 20 fC after calibration, 20 nA (chan) | 900 to 1100 ns | 1077 | | | | met |
| channel errors, 20 nA (chan) | 0 | 0 | 0 | 0 | 0 | met |
| channel errors, no leakage (chan0) | 0 | 0 | 0 | 0 | 0 | met |
| dispersion after calibration, 20 samples (cal) | at most 60 e- | 52.7 | | | | met |
| trim cover, range over pre-trim sigma (cal) | at least 5 | 8.55 (3014 / 352.6 e-) | | | | met |
| logic bench and reset test (logic) | 0 failures, 0 unknowns | 0, 0 | | | | met |
| own: undershoot after 2 to 20 fC (tot) | at most 5 mV | 59.4 | 43.3 | 83.8 | 39.9 | missed |
| own: servo margin while SETTLE is high, 0 and 20 nA (csa_ac) | at least 45 deg | 101.2 | 101.5 | 99.9 | 103.1 | met |
| own: discriminator delay at 2 mV (disc) | at most 640 ns | 124 | 109 | 148 | 130 | met |
| own: discriminator delay at 10 mV (disc) | at most 100 ns | 64.3 | 61.7 | 68.7 | 69.2 | met |
| own: pulse 2 mV past VTH fires (disc) | 1 | 0 | 0 | 0 | 0 | missed |
| own: baseline 0.5 to 2 us after a 1000 e- hit (dpulse) | within 0.8 mV | 4.44 | 4.06 | 3.85 | 4.74 | missed |
| own: neighbour pulses on a 2 fC hit (xtalk) | 0 | 1 | 0 | 1 | 0 | missed |

The stretch rows give 235.3 e- for the ENC at tt (at most 150) and no figure yet for the model's
dispersion. The dispersion's split over the 20 samples (cal, same run) is 25.9 e- from the trim's
residual, 11.0 e- from the gain and 30.6 e- from the discriminator's dynamic overdrive, which leaves
32.4 e- in quadrature. In 4 of the 20 samples the search decided one bit unlike the settled
decision at the same trial code (mean of bits_matched 4.8). The calibrated thresholds lie between
784 and 947 e-, at codes 10 to 22, and every search starts within 0.01 mV of the state in which
its thresholds are measured.

chan puts the baseline at the first vote within 0.29 mV of its settled value (chan0 with no
leakage: 0.36 mV at ss_hot, against a check of 0.40 mV), and 4 us after each hit within 0.42 mV of
its pre-hit value, at every corner.

The ENC split by source at tt is input white 135 e-, pair 97, input 1/f 78, CSA load 75, pair tail
65, leakage 60, discharge 55, servo source 49, neighbour 31 and CSA bias 31. At ss_hot it is 149,
105, 79, 83, 73, 65, 60, 52, 31 and 36. The leakage is now a noiseless 10 nA source with exactly
2qI of shot noise, where it was a weak-inversion transistor with 1.6 times that. The earlier claim
that 200 e- is out of reach does not stand, because the floor of an ideal amplifier around one
pfet input in these conditions is well below it (doc/design_review.rst, D2).

Supply current at tt (power, same run): CSA 13.06 uA, discriminator 2.76, replica 1.50, DAC 1.19,
Krummenacher pair and servo 0.45, bias 0.33, IREF 1.00. The discriminator draws more than its
1.0 uA budget.

Rows against the CI run of 0fb1b74 (three corners):
- ENC. The exact 2qI leakage took its share from 76 to 60 e- at tt, and the ENC from 239.4 to
  235.3 e-. enc, base and csa_ac now run the whole channel netlist, so the discriminator's VTH
  comes from the replica and the HIT-to-IN coupling is in place.
- Replica margin. The row now takes the worst of codes 0, 16 and 31, and code 31 gives the least
  (53.9 deg at ff_hot against 61.4 at code 16).
- Dispersion. It came to 60.01 e- in the CI run of 6809ce2, because HIT edges kicked the servo
  during calibration. With the servo's stretch sink and timer feed changed it is 52.7 e-, from
  other draws (doc/failures.rst, "Search decisions on a kicked servo"). The pre-trim spread rose
  from 242.9 to 352.6 e- with the new draws (not split).
- Double pulse. The same change took the baseline offset after a hit from 2.5 to 4.3 mV to 3.9 to
  4.7 mV, but no 650 e- second hit fires any more (dpulse, scratch runs at 13906c2 against this
  run).

### Discriminator and threshold

Delays of the discriminator with its real neighbours (disc bench, same run), from the input
crossing VTH to HIT at half supply:

| overdrive | tt rise / fall | ss_cold rise / fall | ff_hot rise / fall | ss_hot rise / fall |
|---|---|---|---|---|
| 2 mV | 106 / 124 ns | 102 / 109 ns | 114 / 148 ns | 112 / 130 ns |
| 10 mV | 52 / 64 ns | 52 / 62 ns | 54 / 69 ns | 57 / 69 ns |

VTHR is VREF + 5 mV. `make vthr-sweep` runs enc at tt on the extracted blocks at eight values of
VTHR. At commit 484c97a the 1000 e- test charge fired up to VREF + 6.0 mV and not at 6.25 mV or
above, so 5 mV leaves 1.0 to 1.25 mV, about 110 e- at the 9.3 uV/e- gain, for the discriminator's
dynamic overdrive. The calibrated thresholds in the CI run reach 947 e-, below 1000 e- in every
sample.

A crosstalk bench (xtalk) runs a neighbour that is a second whole channel at the same threshold.
A 2 fC hit puts 1277 e- equivalent on its OUT at tt (11.6% of the hit) and 1344 e- at ff_hot, and
fires it at those two corners. A double-pulse bench (dpulse) places a 650 e- or 1000 e- hit 0.3,
0.6, 1 and 2 us after a 1000 e- hit's HIT falls. Every 1000 e- second hit fires once and no 650 e-
second hit fires, at every corner.

### Calibration bench

cal runs once for each mismatch sample. The SAR search runs through the logic in one batch ngspice
run, and every other figure comes from one libngspice session that holds the deck twice. The plain
copy finds the operating point of each state (code, CAL and VTHR) from scratch, and the second copy
takes that solution as its nodesets, so each bisection step starts its 220 ns transient in a few
Newton iterations. The copies are changed by alter, and by alterparam and reset, never loaded
again, because libngspice does not free a loaded circuit (the session peaks near 1.2 GB).

| figure | meaning |
|---|---|
| code | calibrated code |
| first_vote_mv | OUT at the first vote less OUT in the settled state of the steps |
| thr_e | threshold at the calibrated code, by charge bisection to 10 e- |
| pre_e, range_e | threshold at code 16, and its span from code 0 to 31, with VTHR at VREF + 45 mV, to 25 e- |
| gain_uv_e | OUT's peak above its baseline for a 1000 e- hit at the calibrated code, in uV/e- |
| dc_mv | DC trip point above the settled baseline at the calibrated code with CAL low, to 0.02 mV |
| quant_e | dc_mv less the nominal 5 mV, over the gain (the trim's residual) |
| dc_e, dyn_e | dc_mv over the gain, and thr_e less dc_e (the discriminator's dynamic overdrive) |
| gain_e | the nominal 5 mV over the gain |
| bitK_match, bits_matched | 1 where the search's decision on bit K equals the settled one at the same trial code (CAL high, no charge, HIT high keeps the bit), and their sum |

The stretch rows dispersion_quantization, dispersion_gain and dispersion_overdrive are the sigmas of
quant_e, gain_e and dyn_e, search_bits_matched is the mean of bits_matched, and the goal
dispersion_rest is the rest of the dispersion in quadrature, negative when the three shares add up
to more than the dispersion.

dc_mv is found by bisecting the VTHR offset at which HIT turns high with no charge. Within about
0.01 mV of that point HIT sits at the input threshold of the servo's hold logic, and the operating
point is not unique there (one solution holds the servo 0.9 mV off the baseline). The bisection
therefore uses Newton's method alone and counts a probe without an operating point as HIT high.
HIT is then checked, with every fallback allowed, high 0.04 mV below the trip point and low
0.04 mV above it. An error that ngspice prints inside a stepping attempt that it then abandons for
another that completes (the kit's high-sheet poly model can overflow there) does not void the
sample.

In the CI run of 484c97a a sample took 5.5 to 7.4 minutes of wall time with eight runs sharing the
machine's eight cores, 122 minutes for the 20 samples. In a run with two samples at a time a
sample took 210 to 255 s of CPU: about 100 s of search, about 55 s of operating points from
scratch (each about 3000 iterations of gmin stepping, for the idle state, the five trial codes and
the four bisection states) and 30 steps of 1.5 to 2.5 s.

### Drawn blocks

disc, trimdac and replica are drawn by Magic scripts in layout/ (`make layout` writes
build/layout/BLOCK.gds) from the kit's device generators, placed and wired by hand. layout/draw.tcl
holds the placing, painting, via and pin steps that the three scripts share. Each block has its
own configuration of kind analog, signoff/BLOCK.toml, whose run passes Magic's and the kit's
KLayout DRC, LVS against cells/BLOCK.spice and a capacitance-only extraction, and holds one row on
the block alone. signoff/boctrim.toml simulates the extraction in every bench.

| block | own row (bench) | limit | tt | ss_cold | ff_hot | ss_hot | schematic, same bench |
|---|---|---|---|---|---|---|---|
| disc | delay at 10 mV overdrive (disc_alone) | at most 100 ns | 64.8 | 62.5 | 68.9 | 69.4 | 49.8, 49.6, 51.3 |
| trimdac | DNL, 20 samples (trimdac_alone) | at most 0.5 LSB | 0.136 | 0.153 | 0.123 | | 0.157, 0.176, 0.142 |
| replica | loop phase margin (replica_alone) | at least 50 deg | 68.4 | 73.2 | 64.0 | 69.9 | 70.7, 75.1, 66.6 |

The extracted figures come from the CI run of 484c97a. The schematic ones (tt, ss_cold, ff_hot)
come from `signoff sim --schematic` of the same bench, at 0fb1b74 for disc and at the drawing
commits for trimdac and replica (whose schematics have not changed since). trimdac_alone keeps
three corners, because each corner costs 20 samples and the dnl row of the channel covers the
extracted DAC with mismatch at ss_hot.

Matching, as drawn:
- disc: each input device is four 28/0.25 pieces in one well in the order D A B B A A B B A D,
  which cancels a linear gradient along the row. The two poly loads are interleaved strips
  (5 x 82 um each) with a dummy strip at each end, and the mirror row puts the second-stage tail
  units on either side of the bias diode.
- trimdac: the 31 bit units, the 3 reference units and the 8 sinks that set vbn are a 7 x 7 core
  inside a ring of dummies. Every group's centroid is the centre tile, so a linear gradient
  cancels in every bit, and bits 4, 3 and 1 also match the core's mean of x^2 and y^2, so a
  quadratic one cancels in them (tests/test_dac_array.py checks the order). The PMOS sources
  (16 pedestal units, port diodes and reference sources) are a 5 x 5 core in their own dummy ring,
  each group point-symmetric about the centre.
- replica: each input device is four 20/0.6 pieces in the order D A B B A A B B A D, the mirror
  loads and the cascodes stand between dummies, and R_TRIM has a dummy strip on each side.

Notes on the extraction: Magic extracts a MIM with about 36 fF between its plates on top of the
device (metal4 over metal3 across the plate), so the replica's Miller capacitor reads about 4.5%
high and its margin about 0.9 deg optimistic at tt (replica configuration, scratch run). The
high-resistance poly extracts at exactly its drawn length here.

Both planted DAC faults are now judged by LVS of the drawn DAC (signoff/trimdac.toml): a unit of
the array typed as the neighbouring bit in the drawing's map (tests/faults/dac_tile_on_wrong_bit_line.patch),
and a unit wired to the neighbouring bit line in the schematic with the layout drawn right
(tests/faults/dac_unit_on_wrong_bit.patch). Both are caught in the CI run. The schematic fault was
judged by the dnl row before the DAC was drawn. Pictures: doc/plots/disc_layout.png,
doc/plots/trimdac_layout.png and doc/plots/replica_layout.png (`make layout-plots`).

### Corner crossings

Outside CI, at commit d5d0880 (before the CSA input was resized to 56/0.25), the short benches
(enc, base, csa_ac, replica_ac, dac, disc, tot) were run once at four crossings of the specification's ranges: ff at 1.62 V and 70 C, ss at 1.98 V and -20 C, ff
transistors with high passives, and ss transistors with low passives. Every row other than the ENC
held (CSA margin at least 54.8 deg, peaking at most 47.8 ns, ToT INL at most 2.1%, DNL at most
0.0015 LSB without mismatch); the ENC reached 267 to 270 e- at the two ff crossings. The run showed
that the loop benches could read the phase at crossover one branch away (423 deg at ff with high
passives), and they now take it into (-360, 0].

The Python model, the ToT counter with its OpenROAD flow, and the planted circuit fault that moves
a figure of the model and the logic fault are not built yet, and are listed in signoff/pending.
The corner crossings above were not repeated with the fourth corner or the new benches.
Plots of the CI run at 484c97a:
doc/plots/tot_tt.png (ToT against charge) and doc/plots/power_up_tt.png (power-up and
calibration), both written by `python3 -m boctrim.plots build/signoff/boctrim`.

## Use

The project needs ngspice 45 with its d_cosim code model, Icarus Verilog 13, Magic 8.3, Python 3
with NumPy and SciPy, and `signoff`, the sign-off command, which judges every figure against the specification's
locked limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is
on the list in signoff/pending, each with its reason.

Run the channel at typical (power-up, self-calibration and three hits):

    make chan

Run the tests (logic build, layouts, Python tests, and `signoff run` on every configuration in
signoff/; 32.3 minutes on 8 cores and 244 CPU-minutes in the `.ci/run` of a clean clone at 484c97a,
half of it in cal and a sixth in dac). The whole run is over its aim of 180 CPU-minutes, so on a
2-core machine it would come close to CI's 120-minute limit. The layouts need Magic and the kit under PDK_ROOT (default /opt/pdk):

    make test
