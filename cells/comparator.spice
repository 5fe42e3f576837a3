.subckt comparator inp inn refp refn autozero strobe out vbn vdd vss

* switch phases
xp1 phase1b autozero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn1 phase1b autozero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp2 phase1 phase1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn2 phase1 phase1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* both stages leave auto-zero together at the end of reset, before the replica
* starts to integrate, then the tap plates move
xp3 delay2 phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn3 delay2 phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp4 phase2 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn4 phase2 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp5 phase2b phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn5 phase2b phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp6 delay3 phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; 1 to 2 ns after the second stage
xn6 delay3 phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp7 phase3 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn7 phase3 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp8 phase3b phase3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn8 phase3b phase3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* input sampling
* the signal capacitors stay on the replica outputs, so the auto-zero at the
* end of reset stores the output level that the step then starts from, and
* the op-amp's reset level drops out of the comparison
xcsp1 inp gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28 ; 188 ff a side and as much for the taps, as the ratio of the two sets the edge
xcsp2 inp gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsp3 inp gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsp4 inp gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsp5 inp gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsp6 inp gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsp7 inp gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsp8 inp gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsn1 inn gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsn2 inn gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsn3 inn gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsn4 inn gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsn5 inn gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsn6 inn gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsn7 inn gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcsn8 inn gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
* the tap capacitors hold the ladder through reset, then their plates are
* shorted together, which moves the gates by the tap voltage. They leave the
* ladder before the integration starts, because the swing it puts on the gates
* would kick the taps through them.
xnrefp refp phase3 platep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; plates near vcm +- 0.5 v, so transmission gates
xprefp refp phase3b platep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnrefn refn phase3 platen vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xprefn refn phase3b platen vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnshort platep phase3b platen vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; both plates sit at vdd/2, where a small switch is nearly off at slow_cold
xpshort platep phase3 platen vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xctp1 platep gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctp2 platep gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctp3 platep gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctp4 platep gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctp5 platep gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctp6 platep gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctp7 platep gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctp8 platep gate1p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctn1 platen gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctn2 platen gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctn3 platen gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctn4 platen gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctn5 platen gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctn6 platen gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctn7 platen gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xctn8 platen gate1n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28

* first stage
xm1p out1n gate1p tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; near weak inversion for gm
xm1n out1p gate1n tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm1t tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 40 uA
xrl1pu1 vdd rl1p_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu2 rl1p_1 rl1p_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu3 rl1p_2 rl1p_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu4 rl1p_3 rl1p_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu5 rl1p_4 rl1p_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu6 rl1p_5 rl1p_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu7 rl1p_6 rl1p_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu8 rl1p_7 rl1p_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu9 rl1p_8 rl1p_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu10 rl1p_9 rl1p_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu11 rl1p_10 rl1p_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu12 rl1p_11 rl1p_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu13 rl1p_12 rl1p_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1pu14 rl1p_13 out1p vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu1 vdd rl1n_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu2 rl1n_1 rl1n_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu3 rl1n_2 rl1n_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu4 rl1n_3 rl1n_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu5 rl1n_4 rl1n_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu6 rl1n_5 rl1n_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu7 rl1n_6 rl1n_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu8 rl1n_7 rl1n_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu9 rl1n_8 rl1n_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu10 rl1n_9 rl1n_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu11 rl1n_10 rl1n_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu12 rl1n_11 rl1n_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu13 rl1n_12 rl1n_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1nu14 rl1n_13 out1n vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xns1p gate1p phase1 out1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; minimum size for least charge
xps1p gate1p phase1b out1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xns1n gate1n phase1 out1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xps1n gate1n phase1b out1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* second stage
xccp1 out1p gate2p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28 ; about three times the gate and miller load
xccp2 out1p gate2p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xccp3 out1p gate2p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xccp4 out1p gate2p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xccn1 out1n gate2n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xccn2 out1n gate2n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xccn3 out1n gate2n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xccn4 out1n gate2n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xm2p out2n gate2p tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; same as the first stage
xm2n out2p gate2n tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2t tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 40 uA
xrl2pu1 vdd rl2p_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu2 rl2p_1 rl2p_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu3 rl2p_2 rl2p_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu4 rl2p_3 rl2p_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu5 rl2p_4 rl2p_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu6 rl2p_5 rl2p_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu7 rl2p_6 rl2p_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu8 rl2p_7 rl2p_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu9 rl2p_8 rl2p_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu10 rl2p_9 rl2p_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu11 rl2p_10 rl2p_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu12 rl2p_11 rl2p_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu13 rl2p_12 rl2p_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2pu14 rl2p_13 out2p vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu1 vdd rl2n_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu2 rl2n_1 rl2n_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu3 rl2n_2 rl2n_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu4 rl2n_3 rl2n_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu5 rl2n_4 rl2n_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu6 rl2n_5 rl2n_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu7 rl2n_6 rl2n_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu8 rl2n_7 rl2n_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu9 rl2n_8 rl2n_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu10 rl2n_9 rl2n_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu11 rl2n_10 rl2n_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu12 rl2n_11 rl2n_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu13 rl2n_12 rl2n_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2nu14 rl2n_13 out2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xns2p gate2p phase2 out2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xps2p gate2p phase2b out2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xns2n gate2n phase2 out2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xps2n gate2n phase2b out2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* the latch kicks its inputs by tens of mV when it fires, so the stage output carries a load to hold them
xckp1 out2p vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28 ; kickback load
xckp2 out2p vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xckp3 out2p vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xckp4 out2p vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xckn1 out2n vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xckn2 out2n vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xckn3 out2n vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xckn4 out2n vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28

* strongarm latch
xm3p dropp out2p tail3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; offset divided by the preamplifier gain
xm3n dropn out2n tail3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm3t tail3 strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; slow enough to integrate the input
xm4p latchp latchn dropp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; regeneration
xm4n latchn latchp dropn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm5p latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; regeneration
xm5n latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6p latchp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; precharge
xm6n latchn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xm7p dropp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; precharge
xm7n dropn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* decision held while strobe is low
xp10 setp latchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; equal loads on both latch nodes
xn10 setp latchp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp11 setn latchn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn11 setn latchn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpnor1a nor1_mid setn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 ; logic
xpnor1b decision decisionb nor1_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xnnor1a decision setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnnor1b decision decisionb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpnor2a nor2_mid setp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 ; logic
xpnor2b decisionb decision nor2_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xnnor2a decisionb setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnnor2b decisionb decision vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp9 out decisionb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 ; drives the controller pin
xn9 out decisionb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
.ends
