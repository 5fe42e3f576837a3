.subckt replica refp refn outp outn reset run c0 c1 c2 c3 c4 c5 vcm vbp vbn vbsink vdd vss

xamp inp inn outp outn vcm vbp vbn vdd vss opamp
xbankp outp inn bitp0 bitp1 bitp2 bitp3 bitp4 bitp5 vss capbank_wired
xbankn outn inp bitn0 bitn1 bitn2 bitn3 bitn4 bitn5 vss capbank_wired

* switch drivers, one per bank and bit
xdp0 c0 bitp0 vdd vss driver
xdn0 c0 bitn0 vdd vss driver
xdp1 c1 bitp1 vdd vss driver
xdn1 c1 bitn1 vdd vss driver
xdp2 c2 bitp2 vdd vss driver
xdn2 c2 bitn2 vdd vss driver
xdp3 c3 bitp3 vdd vss driver
xdn3 c3 bitn3 vdd vss driver
xdp4 c4 bitp4 vdd vss driver
xdn4 c4 bitn4 vdd vss driver
xdp5 c5 bitp5 vdd vss driver
xdn5 c5 bitn5 vdd vss driver
xdrun runlate runon vdd vss driver
xdrunsink runlate runsink vdd vss driver

* run delayed past the comparators' auto-zero
* The comparators store the output level at the end of reset, four gates
* after reset falls, so the integration must not start before. Four equal
* inverters delay rise and fall alike and keep the integration time.
xpdelay1 rundelay1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xndelay1 rundelay1 run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpdelay2 rundelay2 rundelay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xndelay2 rundelay2 rundelay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpdelay3 rundelay3 rundelay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xndelay3 rundelay3 rundelay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpdelay4 runlate rundelay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xndelay4 runlate rundelay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdreset reset reseton vdd vss driver
xdresetsink reset resetsink vdd vss driver

* r_rep, 39 units and a trim segment a side, switched at the virtual ground while run is high
xrrepp1 refp rrepp_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp2 rrepp_1 rrepp_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp3 rrepp_2 rrepp_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp4 rrepp_3 rrepp_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp5 rrepp_4 rrepp_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp6 rrepp_5 rrepp_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp7 rrepp_6 rrepp_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp8 rrepp_7 rrepp_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp9 rrepp_8 rrepp_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp10 rrepp_9 rrepp_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp11 rrepp_10 rrepp_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp12 rrepp_11 rrepp_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp13 rrepp_12 rrepp_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp14 rrepp_13 rrepp_14 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp15 rrepp_14 rrepp_15 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp16 rrepp_15 rrepp_16 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp17 rrepp_16 rrepp_17 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp18 rrepp_17 rrepp_18 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp19 rrepp_18 rrepp_19 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp20 rrepp_19 rrepp_20 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp21 rrepp_20 rrepp_21 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp22 rrepp_21 rrepp_22 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp23 rrepp_22 rrepp_23 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp24 rrepp_23 rrepp_24 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp25 rrepp_24 rrepp_25 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp26 rrepp_25 rrepp_26 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp27 rrepp_26 rrepp_27 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp28 rrepp_27 rrepp_28 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp29 rrepp_28 rrepp_29 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp30 rrepp_29 rrepp_30 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp31 rrepp_30 rrepp_31 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp32 rrepp_31 rrepp_32 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp33 rrepp_32 rrepp_33 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp34 rrepp_33 rrepp_34 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp35 rrepp_34 rrepp_35 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp36 rrepp_35 rrepp_36 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp37 rrepp_36 rrepp_37 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp38 rrepp_37 rrepp_38 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepp39 rrepp_38 rrepp_39 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepptrim rrepp_39 repp vss sky130_fd_pr__res_high_po w=1.41 l=0.97 ; trim, about a quarter unit for 0.96 v at code 24
xrrepn1 refn rrepn_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn2 rrepn_1 rrepn_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn3 rrepn_2 rrepn_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn4 rrepn_3 rrepn_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn5 rrepn_4 rrepn_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn6 rrepn_5 rrepn_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn7 rrepn_6 rrepn_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn8 rrepn_7 rrepn_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn9 rrepn_8 rrepn_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn10 rrepn_9 rrepn_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn11 rrepn_10 rrepn_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn12 rrepn_11 rrepn_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn13 rrepn_12 rrepn_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn14 rrepn_13 rrepn_14 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn15 rrepn_14 rrepn_15 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn16 rrepn_15 rrepn_16 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn17 rrepn_16 rrepn_17 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn18 rrepn_17 rrepn_18 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn19 rrepn_18 rrepn_19 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn20 rrepn_19 rrepn_20 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn21 rrepn_20 rrepn_21 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn22 rrepn_21 rrepn_22 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn23 rrepn_22 rrepn_23 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn24 rrepn_23 rrepn_24 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn25 rrepn_24 rrepn_25 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn26 rrepn_25 rrepn_26 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn27 rrepn_26 rrepn_27 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn28 rrepn_27 rrepn_28 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn29 rrepn_28 rrepn_29 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn30 rrepn_29 rrepn_30 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn31 rrepn_30 rrepn_31 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn32 rrepn_31 rrepn_32 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn33 rrepn_32 rrepn_33 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn34 rrepn_33 rrepn_34 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn35 rrepn_34 rrepn_35 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn36 rrepn_35 rrepn_36 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn37 rrepn_36 rrepn_37 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn38 rrepn_37 rrepn_38 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepn39 rrepn_38 rrepn_39 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrrepntrim rrepn_39 repn vss sky130_fd_pr__res_high_po w=1.41 l=0.97 ; trim
xsrunp repp runon inp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 0.15% of r_rep
xsrunn repn runon inn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* run sinks, two strings of eight a side, 20k/r_rep of the convention current
xkrunp1_1 inp vbsink runp1_1 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8 ; area for matching, 1.11 wide as the stacks run weak
xkrunp1_2 runp1_1 vbsink runp1_2 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp1_3 runp1_2 vbsink runp1_3 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp1_4 runp1_3 vbsink runp1_4 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp1_5 runp1_4 vbsink runp1_5 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp1_6 runp1_5 vbsink runp1_6 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp1_7 runp1_6 vbsink runp1_7 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp1_8 runp1_7 vbsink runfootp vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp2_1 inp vbsink runp2_1 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp2_2 runp2_1 vbsink runp2_2 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp2_3 runp2_2 vbsink runp2_3 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp2_4 runp2_3 vbsink runp2_4 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp2_5 runp2_4 vbsink runp2_5 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp2_6 runp2_5 vbsink runp2_6 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp2_7 runp2_6 vbsink runp2_7 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunp2_8 runp2_7 vbsink runfootp vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xsrunsinkp runfootp runsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small current
xkrunn1_1 inn vbsink runn1_1 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn1_2 runn1_1 vbsink runn1_2 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn1_3 runn1_2 vbsink runn1_3 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn1_4 runn1_3 vbsink runn1_4 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn1_5 runn1_4 vbsink runn1_5 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn1_6 runn1_5 vbsink runn1_6 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn1_7 runn1_6 vbsink runn1_7 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn1_8 runn1_7 vbsink runfootn vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn2_1 inn vbsink runn2_1 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn2_2 runn2_1 vbsink runn2_2 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn2_3 runn2_2 vbsink runn2_3 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn2_4 runn2_3 vbsink runn2_4 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn2_5 runn2_4 vbsink runn2_5 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn2_6 runn2_5 vbsink runn2_6 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn2_7 runn2_6 vbsink runn2_7 vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xkrunn2_8 runn2_7 vbsink runfootn vss sky130_fd_pr__nfet_01v8 w=1.11 l=1 as=0.322 ad=0.322 ps=2.8 pd=2.8
xsrunsinkn runfootn runsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reset, each output to its own virtual ground. Shorting the two sides instead would open the differential loop.
* the reset resistor drops about 0.4 v, and its mismatch and the sink mismatch
* reach the output as offset, so both are spread over separate devices
xrresetp1_1 outp resetp1_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.23 ; two strings of two, 2k with its switch at tt, for ten sink units and 8 ns at code 63
xrresetp1_2 resetp1_1 resetp vss sky130_fd_pr__res_high_po w=1.41 l=7.23
xrresetp2_1 outp resetp2_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.23
xrresetp2_2 resetp2_1 resetp vss sky130_fd_pr__res_high_po w=1.41 l=7.23
xrresetn1_1 outn resetn1_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.23
xrresetn1_2 resetn1_1 resetn vss sky130_fd_pr__res_high_po w=1.41 l=7.23
xrresetn2_1 outn resetn2_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.23
xrresetn2_2 resetn2_1 resetn vss sky130_fd_pr__res_high_po w=1.41 l=7.23
xsresetp resetp reseton inn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; small against the reset resistor
xsresetn resetn reseton inp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58

* reset sink bias from vbp
* The reset sinks follow the op-amp's load current (vbp), not vbsink, so they
* never take more than its output stage can source. On vbsink they took all of
* it near 1.43 V of a slow supply ramp at slow_cold, and the replica rang.
xpresetbias resetbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 8:3 gives 24u a unit at tt with the sinks' lower drain voltage
xnresetbias resetbias resetbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetp1 inn resetbias resetfootp vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; ten convention devices for a 2k path
xkresetp2 inn resetbias resetfootp vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetp3 inn resetbias resetfootp vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetp4 inn resetbias resetfootp vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetp5 inn resetbias resetfootp vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetp6 inn resetbias resetfootp vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetp7 inn resetbias resetfootp vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetp8 inn resetbias resetfootp vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetp9 inn resetbias resetfootp vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetp10 inn resetbias resetfootp vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetn1 inp resetbias resetfootn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetn2 inp resetbias resetfootn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetn3 inp resetbias resetfootn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetn4 inp resetbias resetfootn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetn5 inp resetbias resetfootn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetn6 inp resetbias resetfootn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetn7 inp resetbias resetfootn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetn8 inp resetbias resetfootn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetn9 inp resetbias resetfootn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkresetn10 inp resetbias resetfootn vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsresetsinkp resetfootp resetsink vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; few mv at 240 ua
xsresetsinkn resetfootn resetsink vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58

* output snubbers
* Lightly loaded in run, the replica crossed over near 650 MHz among the fold
* poles (55 degrees at ss, 1.98 V, -40 C). A plain load capacitor took the
* margin from the reset phase instead, so it sits behind a resistor.
xsnubrp outp snubp vss sky130_fd_pr__res_high_po w=1.41 l=6 ; about 1.7k, resistive at the run crossover
xsnubcp snubp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pf, near the sections' own output load
xsnubrn outn snubn vss sky130_fd_pr__res_high_po w=1.41 l=6
xsnubcn snubn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* estimated wiring
cwrefp refp vss 10f
cwrefn refn vss 10f
cwinp inp vss 10f
cwinn inn vss 10f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends
