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
move the servo and the baseline is the same before and after it. The Krummenacher pair is small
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
sign-off run in the CI run of commit 0fb1b74.

cells/channel.spice joins the analog blocks. The datasheet is doc/datasheet.rst, the design review
doc/design_review.rst and the record of design failures doc/failures.rst.

## Results

All figures of the table come from one `signoff run signoff/boctrim.toml`, made in a clean clone by
`.ci/run` at commit 0fb1b74 (24.4 minutes on 8 cores, 176 CPU-minutes for the whole CI run).
disc, trimdac and replica are simulated from their capacitance-only extraction, and csa, krum and
bias from their schematics. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, passives high)
and ff_hot (1.98 V, 70 C, passives low). Every row with a bench is met at every corner except the
ENC, which stays in signoff/pending with its best figure and the analysis of why. The last column
is the worst corner of the schematic run at 7b5c6f2, before any block was drawn.

| row | limit | tt | ss_cold | ff_hot | status | schematic |
|---|---|---|---|---|---|---|
| ENC (enc, estimate from .noise, 10 nA) | at most 200 e- | 239.4 | 222.3 | 256.6 | missed | 262.7 |
| peaking time (enc) | at most 50 ns | 44.9 | 38.8 | 49.6 | met | 49.0 |
| ToT INL, 2 to 20 fC (tot, 10 nA) | at most 4% | 1.42 | 1.28 | 0.84 | met | 1.55 |
| trim DNL, 20 samples at each corner (dac) | at most 0.5 LSB | 0.188 | 0.211 | 0.170 | met | 0.142 |
| baseline shift, 0 to 20 nA (base) | at most 50 mV | 1.44 | 1.42 | 1.48 | met | 1.48 |
| CSA loop phase margin (csa_ac) | at least 50 deg | 65.2 | 72.8 | 61.7 | met | 53.1 |
| servo loop phase margin at 20 nA (csa_ac) | at least 50 deg | 63.4 | 68.1 | 58.3 | met | 58.4 |
| replica loop phase margin (replica_ac) | at least 50 deg | 66.0 | 71.3 | 61.4 | met | 66.5 |
| analog power (power) | at most 40 uW | 36.5 | | | met | 35.4 |
| ToT of 20 fC after calibration, 20 nA (chan) | 900 to 1100 ns | 1072 | | | met | 1066 |
| channel errors, 20 nA (chan) | 0 | 0 | 0 | 0 | met | 0 |
| channel errors, no leakage (chan0) | 0 | 0 | 0 | 0 | met | 0 |
| dispersion after calibration, 20 samples (cal) | at most 60 e- | 57.6 | | | met | 45.5 |
| trim cover, range over pre-trim sigma (cal) | at least 5 | 12.3 (2992 / 242.9 e-) | | | met | 9.78 |
| logic bench and reset test (logic) | 0 failures, 0 unknowns | 0, 0 | | | met | 0, 0 |

Rows that moved by more than a tenth of their margin against the schematic run:
- Peaking time and CSA margin. The drawn discriminator loads OUT with a negative conductance, so
  with the CSA's former 30 fF load the extracted channel peaked at 53.3 ns and kept 47.8 deg at
  ff_hot (CI run of 822289b). The load now sits behind 1.3 MOhm, which gives back a positive
  conductance, and the faster 330 nA discriminator loads OUT less (doc/failures.rst, "CSA loop with
  the drawn discriminator").
- Trim DNL. The extracted netlists hold more devices (dummies and split pieces), so each seed draws
  other mismatch. Runs of 100 samples of the DAC alone at tt (`signoff sim` of the trimdac
  configuration) gave a worst DNL of 0.171 LSB extracted and 0.253 LSB on the schematic, with
  sigmas of 0.036 and 0.042, so the worst of 20 moves with the draw.
- Replica margin. The replica alone loses 2.3 deg at tt and 2.6 deg at ff_hot to its own wiring
  (replica configuration). The rest of the 5.1 deg lost at ff_hot is not split. A guess is the
  extracted trim DAC's capacitance on SUM.
- Power. The discriminator's bias unit rose from 250 to 330 nA (doc/failures.rst, "Discriminator
  slowed by its wiring").
- ToT of 20 fC. It moved by 6 ns, which is not split. A guess is the discriminator's changed delays.
- Dispersion and trim cover. At a 250 nA unit the drawn discriminator was a third slower and the
  dispersion was 69.5 e- (CI run of 95e7c52). With the 330 nA unit it is 57.6 e-, from other
  draws, because the bias now holds two more devices. The LSB is 96.5 e- in this run, so the
  quantization alone is 28 e-. The rest is not split in that run (cal now splits it, see
  Calibration bench). The pre-trim spread fell from 287.6 to 242.9 e-, probably with the new
  draws (a guess, not measured).

The ENC is split by source in every enc run. At tt: input white 134 e-, pair 97, input 1/f 78,
leakage 76, CSA load 74, pair tail 65, discharge 55, servo source 49, neighbour 31, CSA bias 30.
The sources outside the CSA give 166 e- at tt and 178 e- at ff_hot in the schematic run, so 200 e-
is out of reach within the 40 uW power limit (doc/failures.rst, ENC entries).

In the same run, chan puts the baseline at the first vote within 0.19 mV of its settled value
(chan0 with no leakage: 0.29 mV at tt), and 4 us after each hit within 0.26 mV of its pre-hit
value, at every corner. Every cal sample's search starts within 0.21 mV of the state in which its
thresholds are measured. The calibrated thresholds lie between 778 and 1009 e-, at codes 11 to 21.

### Discriminator and threshold

Delays of the discriminator with its real neighbours, all three drawn blocks extracted (disc
bench, `signoff sim` at commit 0fb1b74), from the input crossing VTH to HIT at half supply:

| overdrive | tt rise / fall | ss_cold rise / fall | ff_hot rise / fall |
|---|---|---|---|
| 2 mV | 106 / 124 ns | 102 / 109 ns | 114 / 148 ns |
| 10 mV | 52 / 64 ns | 52 / 62 ns | 54 / 69 ns |

A 1000 e- hit peaks 9.1 mV above the baseline at tt (enc transient of the same run). A sweep of
VTHR on the enc bench at tt, made at commit 176a8b8 when the peak was 8.7 mV, fired the
discriminator up to VREF + 6 mV and no higher, and it has not been repeated on the drawn blocks.
VTHR is VREF + 5 mV.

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
HIT is then checked high, with every fallback allowed, 0.04 mV below the trip point.

First four samples at tt, `signoff sim -j 2 signoff/boctrim.toml cal --corner tt --samples 4`:

| sample | code | thr_e | gain_uv_e | dc_mv | quant_e | dc_e | dyn_e | gain_e | bits_matched |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 11 | 828.1 | 9.386 | 4.742 | -27.5 | 505.2 | 322.9 | 532.7 | 5 |
| 2 | 18 | 828.1 | 9.330 | 4.570 | -46.1 | 489.9 | 338.3 | 535.9 | 5 |
| 3 | 18 | 896.9 | 9.232 | 4.570 | -46.5 | 495.0 | 401.8 | 541.6 | 5 |
| 4 | 19 | 928.1 | 9.332 | 5.117 | 12.6 | 548.3 | 379.8 | 535.8 | 4 |

Over these four the sigma of thr_e is 50.4 e-, of quant_e 27.8, of gain_e 3.7 and of dyn_e 36.4,
which leaves 20.6 e- in quadrature. In sample 4 the search kept bit 0 although HIT is low at code
19 once settled. The 20-sample figures come with the next CI run.

A sample took 210 to 224 s of CPU in that run: about 100 s of search, about 55 s of operating
points from scratch (each about 3000 iterations of gmin stepping, for the idle state, the five trial
codes and the four bisection states) and 30 steps of 1.5 to 2.5 s. Before this bench used nodesets
it took 254 to 339 s on the same samples, with every step spending about 0.5 s in reset, 3.7 s in an
operating point from scratch and 2.5 s in a 400 ns transient.

### Drawn blocks

disc, trimdac and replica are drawn by Magic scripts in layout/ (`make layout` writes
build/layout/BLOCK.gds) from the kit's device generators, placed and wired by hand. layout/draw.tcl
holds the placing, painting, via and pin steps that the three scripts share. Each block has its
own configuration of kind analog, signoff/BLOCK.toml, whose run passes Magic's and the kit's
KLayout DRC, LVS against cells/BLOCK.spice and a capacitance-only extraction, and holds one row on
the block alone. signoff/boctrim.toml simulates the extraction in every bench.

| block | own row (bench) | limit | tt | ss_cold | ff_hot | schematic, same bench |
|---|---|---|---|---|---|---|
| disc | delay at 10 mV overdrive (disc_alone) | at most 100 ns | 64.8 | 62.5 | 68.9 | 49.8, 49.6, 51.3 |
| trimdac | DNL, 20 samples (trimdac_alone) | at most 0.5 LSB | 0.136 | 0.153 | 0.123 | 0.157, 0.176, 0.142 |
| replica | loop phase margin (replica_alone) | at least 50 deg | 68.4 | 73.2 | 64.0 | 70.7, 75.1, 66.6 |

The extracted figures come from the CI run of 0fb1b74. The schematic ones come from
`signoff sim --schematic` of the same bench, at 0fb1b74 for disc and at the drawing commits for
trimdac and replica (whose schematics have not changed since).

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
Plots of the CI run at 0fb1b74:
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
signoff/; 24.4 minutes on 8 cores and 176 CPU-minutes in the `.ci/run` of a clean clone at 0fb1b74,
most of it in cal). The layouts need Magic and the kit under PDK_ROOT (default /opt/pdk):

    make test
