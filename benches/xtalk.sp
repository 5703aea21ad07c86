xtalk: a neighbour channel with its own discriminator, fed through 100 fF by hits in the channel
.include cells/channel.spice
.include benches/lib/sensor.spice
.include benches/lib/refs.spice
.include benches/lib/code_mid.spice

* supply of both channels
vsup vsupply 0 {vdd}
rsup vsupply vdd 1

* one pair of references, a 1 uA reference current for each channel
xrefs vref vthr iref vdd 0 refs
inb_iref vdd nb_iref 1u

* channel under test and neighbour, both at code 16
xch in out hit c4 c3 c2 c1 c0 cal settle vref vthr iref vdd 0 channel
xcode c4 c3 c2 c1 c0 cal settle 0 code_mid high={vdd}
xnb nb_in nb_out nb_hit nb_c4 nb_c3 nb_c2 nb_c1 nb_c0 nb_cal nb_settle vref vthr nb_iref vdd 0 channel
xnb_code nb_c4 nb_c3 nb_c2 nb_c1 nb_c0 nb_cal nb_settle 0 code_mid high={vdd}

* detectors with their leakage, coupled at the inputs
cdet in 0 300f
xleak in 0 leakage ileak=10n
cnb_det nb_in 0 300f
xnb_leak nb_in 0 leakage ileak=10n
ccouple in nb_in 100f

* 1000 e- into the neighbour, then 2, 10 and 20 fC into the channel 3 us apart, each in 1.5 ns
* boctrim.xtalk holds the same schedule, so change both together
.param tw = 1.5n
.param qref = 1000*1.602177e-19
iqn nb_in 0 pwl(0 0 1u 0 1.0005u {qref/tw} 1.0015u {qref/tw} 1.002u 0)
iq in 0 pwl(
+ 0 0
+ 4u 0 4.0005u {2e-15/tw} 4.0015u {2e-15/tw} 4.002u 0
+ 7u 0 7.0005u {10e-15/tw} 7.0015u {10e-15/tw} 7.002u 0
+ 10u 0 10.0005u {20e-15/tw} 10.0015u {20e-15/tw} 10.002u 0
+ )

.control
save v(out) v(hit) v(nb_out) v(nb_hit) v(vsupply)
tran 2n 13u
wrdata xtalk_wave.txt v(out) v(hit) v(nb_out) v(nb_hit) v(vsupply)
.endc
.end
