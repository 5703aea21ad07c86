.subckt replica vref vthr cal sum vth ib_rep vdd vss

* cal buffers, minimum size
xcalinvp calinv cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum logic, drives two switches
xcalinvn calinv cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
xcalbufp calbuf calinv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum logic
xcalbufn calbuf calinv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic

* vref while cal is high, vthr while low, short gates for low on resistance
xrefn vsel calbuf vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short, low on resistance
xrefp vsel calinv vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short, low on resistance
xthrn vsel calinv vthr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short, low on resistance
xthrp vsel calbuf vthr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short, low on resistance

* bias mirror, 250 nA a unit
xbias ib_rep ib_rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of every source
xtail src ib_rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, 250 na tail

* input pair, 48 um2 each for offset, wide and in its own well for headroom
xpos dp vsel src src sky130_fd_pr__pfet_01v8 w=80 l=0.6 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; 48 um2, 1.3 mv offset sigma with the loads
xneg dn sum src src sky130_fd_pr__pfet_01v8 w=80 l=0.6 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; as xpos

* cascodes for first-stage gain
xcasp first vss dp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; hides the wide pair drain
xcasn mirror vss dn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xcasp

* mirror load, long and in strong inversion so its offset stays small
xloadn mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; long, strong inversion, low offset
xloadp first mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xloadn

* output stage, 1 uA source so the driver keeps its gm at every code
xsource1 vth ib_rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units, 1 ua for the driver
xsource2 vth ib_rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units, 1 ua for the driver
xsource3 vth ib_rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units, 1 ua for the driver
xsource4 vth ib_rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units, 1 ua for the driver
xdrive vth first vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm at every code

* miller compensation, 0.8 pF with a zero-cancelling resistor
xnull vth comp vss sky130_fd_pr__res_high_po w=0.35 l=66 ; about 66 kohm, cancels the miller zero
xcomp comp first sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pf miller capacitor

* trim resistor, 32 kOhm with heads
xtrim vth sum vss sky130_fd_pr__res_high_po w=0.35 l=31.15 ; 32 kohm with heads, one lsb is 0.8 mv
.ends replica
