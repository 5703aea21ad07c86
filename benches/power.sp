power: analog supply power of the channel at rest, block by block
.include cells/channel.spice
.include benches/lib/sensor.spice
.include benches/lib/refs.spice
.include benches/lib/code_mid.spice

* supplies, the neighbour on its own
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vnbr vnbr 0 {vdd}

xrefs vref vthr iref vdd 0 refs
xsens in vref vnbr 0 sensor ileak=10n

* code 16, threshold at vthr
xcode c4 c3 c2 c1 c0 cal settle 0 code_mid high={vdd}

* each block draws through its own meter
vm_bias vdd vdd_bias 0
vm_csa vdd vdd_csa 0
vm_krum vdd vdd_krum 0
vm_dac vdd vdd_dac 0
vm_rep vdd vdd_rep 0
vm_disc vdd vdd_disc 0
xch in in in out hit c4 c3 c2 c1 c0 cal settle vref vthr iref
+ vdd_bias vdd_csa vdd_krum vdd_dac vdd_rep vdd_disc 0 channel_core

.control
save v(vsupply) i(vsup) v(hit) i(vm_bias) i(vm_csa) i(vm_krum) i(vm_dac) i(vm_rep) i(vm_disc) i(xrefs.iref_src)
tran 10n 20u
let supply_w = -v(vsupply)*i(vsup)
let total_w = -1
let hit_max = -1
meas tran total_w avg supply_w from=10u to=20u
meas tran hit_max max v(hit) from=10u to=20u
meas tran bias_a avg i(vm_bias) from=10u to=20u
meas tran csa_a avg i(vm_csa) from=10u to=20u
meas tran krum_a avg i(vm_krum) from=10u to=20u
meas tran dac_a avg i(vm_dac) from=10u to=20u
meas tran rep_a avg i(vm_rep) from=10u to=20u
meas tran disc_a avg i(vm_disc) from=10u to=20u
let bias_ua = bias_a*1e6
let csa_ua = csa_a*1e6
let krum_ua = krum_a*1e6
let dac_ua = dac_a*1e6
let rep_ua = rep_a*1e6
let disc_ua = disc_a*1e6
print bias_ua csa_ua krum_ua dac_ua rep_ua disc_ua

* the power counts only with hit low at rest
let total_uw = total_w*1e6
if total_w > 0 & hit_max >= 0 & hit_max < 0.1*v(vsupply)[0]
  print total_uw hit_max
else
  echo "power failed: hit high at rest or no supply figure"
end
.endc
.end
