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

| block | file | function |
|---|---|---|
| csa | cells/csa.spice | cascoded single-ended charge amplifier, NMOS 56/0.25 input at 12 uA, 10 fF MIM feedback |
| krum | cells/krum.spice | Krummenacher pair (40 nA tail, I_dis about 20.6 nA) and the leakage servo with its hold |
| disc | cells/disc.spice | differential discriminator, PMOS 112/0.25 input pair, two gain stages and an inverter |
| trimdac | cells/trimdac.spice | 5-bit binary-weighted current DAC, 31 unit sinks and a 16-unit pedestal |
| replica | cells/replica.spice | OTA loop with R_TRIM = 32 kOhm, VREF or VTHR selected by CAL |
| bias | cells/bias.spice | mirror bank fed by the 1 uA bench reference IREF |
| trim_sar | rtl/trim_sar.sv | successive-approximation search of the trim code at power-up |

cells/channel.spice joins the analog blocks. The datasheet is doc/datasheet.rst, the design review
doc/design_review.rst and the record of design failures doc/failures.rst.

## Results

All figures of the table come from one `signoff run signoff/boctrim.toml` of the schematic (no
block is drawn yet), made in a clean clone by `.ci/run` at commit 7b5c6f2 (18.6 minutes on 8 cores,
139 CPU-minutes). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, passives high) and ff_hot
(1.98 V, 70 C, passives low). Every row with a bench is met at every corner except the ENC, which
stays in signoff/pending with its best figure and the analysis of why.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| ENC (enc, estimate from .noise, 10 nA) | at most 200 e- | 239.9 | 221.6 | 262.7 | missed |
| peaking time (enc) | at most 50 ns | 45.7 | 41.6 | 49.0 | met |
| ToT INL, 2 to 20 fC (tot, 10 nA) | at most 4% | 1.55 | 1.52 | 0.76 | met |
| trim DNL, 20 samples at each corner (dac) | at most 0.5 LSB | 0.127 | 0.142 | 0.115 | met |
| baseline shift, 0 to 20 nA (base) | at most 50 mV | 1.44 | 1.42 | 1.48 | met |
| CSA loop phase margin (csa_ac) | at least 50 deg | 58.8 | 67.3 | 53.1 | met |
| servo loop phase margin at 20 nA (csa_ac) | at least 50 deg | 63.4 | 68.1 | 58.4 | met |
| replica loop phase margin (replica_ac) | at least 50 deg | 70.7 | 75.2 | 66.5 | met |
| analog power (power) | at most 40 uW | 35.4 | | | met |
| ToT of 20 fC after calibration, 20 nA (chan) | 900 to 1100 ns | 1066 | | | met |
| channel errors, 20 nA (chan) | 0 | 0 | 0 | 0 | met |
| channel errors, no leakage (chan0) | 0 | 0 | 0 | 0 | met |
| dispersion after calibration, 20 samples (cal) | at most 60 e- | 45.5 | | | met |
| trim cover, range over pre-trim sigma (cal) | at least 5 | 9.78 (2813 / 287.6 e-) | | | met |
| logic bench and reset test (logic) | 0 failures, 0 unknowns | 0, 0 | | | met |
| planted fault: DAC unit on the wrong bit (dnl) | caught | caught | | | met |

The ENC is split by source in every enc run. At tt: input white 133 e-, input 1/f 79, pair 98,
leakage 76, CSA load 74, pair tail 65, discharge 55, servo source 49, neighbour 35, CSA bias 29.
The sources outside the CSA already give 166 e- at tt and 178 e- at ff_hot, so 200 e- is out of
reach within the 40 uW power limit (doc/failures.rst, ENC entries).

In the same run, chan puts the baseline at the first vote within 0.20 mV of its settled value
(chan0 with no leakage: 0.29 mV at ss_cold), and 4 us after each hit within 0.26 mV of its
pre-hit value, at every corner. Every cal sample's search starts within 0.004 mV of the state in
which its thresholds are measured. The calibrated thresholds lie between 716 and 897 e-, at codes
14 to 24. The planted DAC fault is caught by the dnl row (about 2 LSB at tt in a separate run).

### Discriminator and threshold

Delays of the discriminator with its real neighbours (disc bench, schematic, `signoff sim` at the
same netlist), from the input crossing VTH to HIT at half supply:

| overdrive | tt rise / fall | ss_cold rise / fall | ff_hot rise / fall |
|---|---|---|---|
| 2 mV | 103 / 130 ns | 100 / 110 ns | 110 / 166 ns |
| 10 mV | 50 / 64 ns | 50 / 61 ns | 53 / 70 ns |

A 1000 e- hit peaks 9.7 mV above the baseline at tt (enc transient of the same run), and a pulse
of that shape fires the discriminator only about 3 mV past VTH: a sweep of VTHR on the enc bench at
tt, made at commit 176a8b8 when the peak was 8.7 mV, fired it up to VREF + 6 mV and no higher.
VTHR is therefore VREF + 5 mV, which leaves a 1000 e- pulse about 4.7 mV of overdrive.

### Corner crossings

Outside CI, at commit d5d0880 (before the CSA input was resized to 56/0.25), the short benches
(enc, base, csa_ac, replica_ac, dac, disc, tot) were run once at four crossings of the specification's ranges: ff at 1.62 V and 70 C, ss at 1.98 V and -20 C, ff
transistors with high passives, and ss transistors with low passives. Every row other than the ENC
held (CSA margin at least 54.8 deg, peaking at most 47.8 ns, ToT INL at most 2.1%, DNL at most
0.0015 LSB without mismatch); the ENC reached 267 to 270 e- at the two ff crossings. The run showed
that the loop benches could read the phase at crossover one branch away (423 deg at ff with high
passives), and they now take it into (-360, 0].

The Python model, the ToT counter with its OpenROAD flow, the layouts and three of the four planted
faults are not built yet, and are listed in signoff/pending. Plots of the same run:
doc/plots/tot_tt.png (ToT against charge) and doc/plots/power_up_tt.png (power-up and
calibration), both written by `python3 -m boctrim.plots build/signoff/boctrim`.

## Use

The project needs ngspice 45 with its d_cosim code model, Icarus Verilog 13, Python 3 with NumPy and
SciPy, and `signoff`, the sign-off command, which judges every figure against the specification's
locked limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is
on the list in signoff/pending, each with its reason.

Run the channel at typical (power-up, self-calibration and three hits):

    make chan

Run the tests (logic build, Python tests, and `signoff run` on every configuration in signoff/;
19 to 24 minutes on 8 cores and 139 to 175 CPU-minutes in the `.ci/run` of clean clones at
7b5c6f2 and 3068637, most of it in cal):

    make test
