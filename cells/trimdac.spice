.subckt trimdac sum code4 code3 code2 code1 code0 ib_dac vdd vss

* port diode, four pedestal units so each unit carries 25 nA
xdiode1 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short, small gate line
xdiode2 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xdiode1
xdiode3 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xdiode1
xdiode4 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xdiode1

* pedestal, 16 units into sum, mismatch only shifts the code 16 offset
xpedestal01 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal02 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal03 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal04 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal05 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal06 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal07 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal08 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal09 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal10 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal11 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal12 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal13 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal14 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal15 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na
xpedestal16 sum ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units, 25 na

* reference, three cascoded units and a boosted diode
* Once settled, the helper carries one unit of current into the eight sink units and the
* followers carry seven, so the sensing units take three of the four source units. While vbn
* lags, the whole reference flows through the helper and eight times as much charges vbn.
xrefsource1 vbd ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units
xrefsource2 vbd ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units
xrefsource3 vbd ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units
xrefsource4 vbd ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units
xrefcasc1 vbd vcas refmid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the units
xref1 refmid1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units
xrefcasc2 vbd vcas refmid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the unit cascodes
xref2 refmid2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units
xrefcasc3 vbd vcas refmid3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the unit cascodes
xref3 refmid3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units
xhelper vbd vbd vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate on vbd
xfollow1 vdd vbd vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies of the helper
xfollow2 vdd vbd vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the helper
xfollow3 vdd vbd vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the helper
xfollow4 vdd vbd vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the helper
xfollow5 vdd vbd vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the helper
xfollow6 vdd vbd vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the helper
xfollow7 vdd vbd vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the helper
xsink1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units
xsink2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units
xsink3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units
xsink4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units
xsink5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units
xsink6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units
xsink7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units
xsink8 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the units

* cascode gate, weak stacked diode for 0.15 V across the units
xcassource vcas ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the port units
xcasdiode1 vcas vcas vcasmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low density
xcasdiode2 vcasmid vcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xcasdiode1
xcaskick vdd vbd vcas vss sky130_fd_pr__nfet_01v8 w=1 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; start kick, near off when settled

* code buffers, minimum size
xinvp0 codeinv0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xinvn0 codeinv0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xbufp0 codebuf0 codeinv0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xbufn0 codebuf0 codeinv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xinvp1 codeinv1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xinvn1 codeinv1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xbufp1 codebuf1 codeinv1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xbufn1 codebuf1 codeinv1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xinvp2 codeinv2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xinvn2 codeinv2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xbufp2 codebuf2 codeinv2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xbufn2 codebuf2 codeinv2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xinvp3 codeinv3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xinvn3 codeinv3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xbufp3 codebuf3 codeinv3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xbufn3 codebuf3 codeinv3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xinvp4 codeinv4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xinvn4 codeinv4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xbufp4 codebuf4 codeinv4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xbufn4 codebuf4 codeinv4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* Unselected groups dump their current into vdd, so every unit stays
* biased and the supply current does not depend on the code.

* bit 4, 16 units, 30 um2 units for matching, wide cascodes for headroom
xsteer4 sum codebuf4 group4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch into sum
xdump4 vdd codeinv4 group4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch into vdd
xcasc4_01 group4 vcas mid4_01 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_01 mid4_01 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_02 group4 vcas mid4_02 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_02 mid4_02 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_03 group4 vcas mid4_03 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_03 mid4_03 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_04 group4 vcas mid4_04 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_04 mid4_04 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_05 group4 vcas mid4_05 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_05 mid4_05 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_06 group4 vcas mid4_06 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_06 mid4_06 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_07 group4 vcas mid4_07 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_07 mid4_07 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_08 group4 vcas mid4_08 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_08 mid4_08 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_09 group4 vcas mid4_09 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_09 mid4_09 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_10 group4 vcas mid4_10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_10 mid4_10 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_11 group4 vcas mid4_11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_11 mid4_11 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_12 group4 vcas mid4_12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_12 mid4_12 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_13 group4 vcas mid4_13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_13 mid4_13 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_14 group4 vcas mid4_14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_14 mid4_14 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_15 group4 vcas mid4_15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_15 mid4_15 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc4_16 group4 vcas mid4_16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit4_16 mid4_16 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching

* bit 3, 8 units
xsteer3 sum codebuf3 group3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch into sum
xdump3 vdd codeinv3 group3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch into vdd
xcasc3_01 group3 vcas mid3_01 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit3_01 mid3_01 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc3_02 group3 vcas mid3_02 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit3_02 mid3_02 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc3_03 group3 vcas mid3_03 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit3_03 mid3_03 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc3_04 group3 vcas mid3_04 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit3_04 mid3_04 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc3_05 group3 vcas mid3_05 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit3_05 mid3_05 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc3_06 group3 vcas mid3_06 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit3_06 mid3_06 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc3_07 group3 vcas mid3_07 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit3_07 mid3_07 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc3_08 group3 vcas mid3_08 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit3_08 mid3_08 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching

* bit 2, 4 units
xsteer2 sum codebuf2 group2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch into sum
xdump2 vdd codeinv2 group2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch into vdd
xcasc2_01 group2 vcas mid2_01 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit2_01 mid2_01 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc2_02 group2 vcas mid2_02 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit2_02 mid2_02 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc2_03 group2 vcas mid2_03 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit2_03 mid2_03 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc2_04 group2 vcas mid2_04 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit2_04 mid2_04 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching

* bit 1, 2 units
xsteer1 sum codebuf1 group1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch into sum
xdump1 vdd codeinv1 group1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch into vdd
xcasc1_01 group1 vcas mid1_01 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit1_01 mid1_01 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching
xcasc1_02 group1 vcas mid1_02 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit1_02 mid1_02 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching

* bit 0, 1 unit
xsteer0 sum codebuf0 group0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch into sum
xdump0 vdd codeinv0 group0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch into vdd
xcasc0_01 group0 vcas mid0_01 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the unit drain, wide for headroom
xunit0_01 mid0_01 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 um2 for matching

.ends trimdac
