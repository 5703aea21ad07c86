.subckt disc inp inn hit ib_disc vdd vss

* bias mirror, 330 nA a unit
xbias ib_disc ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of every source
xtail1 src ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; five units, 1.65 ua
xtail2 src ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xtail1
xtail3 src ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xtail1
xtail4 src ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xtail1
xtail5 src ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xtail1
xtail6 src2 ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units, 0.66 ua
xtail7 src2 ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xtail6

* input pair, 28 um2 each, in its own well
* The short gate keeps |Vtp| low, so with a 250 nA unit the tail kept about 0.2 V at ss_cold
* with both inputs at VREF + 60 mV. Longer gates of the same area matched no better.
xinp da inp src src sky130_fd_pr__pfet_01v8 w=112 l=0.25 ad=32.48 as=32.48 pd=224.6 ps=224.6 ; 1.5 mv sigma, weak inversion
xinn db inn src src sky130_fd_pr__pfet_01v8 w=112 l=0.25 ad=32.48 as=32.48 pd=224.6 ps=224.6 ; as xinp

* cascodes hide the pair drains and their miller charge
xcasa pa vss da src sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small drain on the load
xcasb pb vss db src sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xcasa

* poly loads, about 380 kOhm
xloada pa vss vss sky130_fd_pr__res_high_po w=0.35 l=410 ; 0.31 v drop at 825 na
xloadb pb vss vss sky130_fd_pr__res_high_po w=0.35 l=410 ; as xloada

* second stage, 660 nA
xpos o2 pa src2 src2 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um2, offset over the first gain
xneg mirror pb src2 src2 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xpos
xloadp o2 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low gm mirror
xloadn mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xloadp

* The clamp holds o2 within about 0.15 V of the mirror node, so o2 crosses the
* trip point of the gain stage quickly in both directions.
xclamp o2 mirror vss sky130_fd_pr__res_high_po w=0.35 l=600 ; about 560 kohm

* current-limited gain stage, same density as the mirror so it trips at balance
xsource second ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit
xgain second o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the mirror

* output inverter, minimum size
xoutp hit second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on second
xoutn hit second vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xoutp

.ends disc
