* the channel on its bench: references, sensor with neighbour and leakage
.subckt rig in out hit c4 c3 c2 c1 c0 cal settle vdd vnbr vss ileak=10n vthr_mv=5
xch in out hit c4 c3 c2 c1 c0 cal settle vref vthr iref vdd vss channel
xsens in vref vnbr vss sensor ileak={ileak}
xrefs vref vthr iref vdd vss refs vthr_mv={vthr_mv}
.ends rig
