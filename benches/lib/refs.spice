* bench references: vref and vthr behind 10 kOhm with 10 pF, iref
.subckt refs vref vthr iref vdd vss vref_v=0.6 vthr_mv=5
vref_src vref_s vss {vref_v}
rref vref_s vref 10k
cref vref vss 10p
vthr_src vthr_s vss {vref_v + vthr_mv*1m}
rthr vthr_s vthr 10k
cthr vthr vss 10p
iref_src vdd iref 1u
.ends refs
