.subckt opamp inp inn outp outn vcm vbp vbn vdd vss
xcore inp inn outp outn sense vcm vbn vdd vss opamp_core
xsense outp outn sense vss opamp_sense
.ends

.subckt opamp_core inp inn outp outn sense vcm vbn vdd vss

* local bias
xnb pb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; from the vbn convention
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; low overdrive for headroom at 1.62 v
xpl nl pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcl nl vcn nls vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; holds the diode at the sink drain level
xnl nls nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; low vdsat nmos bias
xpc vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcb vcn vcn cy vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; cascode density, sets the fold level
xcy cy vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* folded cascode input stage
xpt tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1a fa inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; short l for source-gate headroom
xp1b fb inn tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; short l for source-gate headroom
xn1a fa nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; fixed part, below the top current
xn1b fb nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; fixed part, below the top current
xn2a fa cmc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; cmfb part
xn2b fb cmc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; cmfb part
xn3a d1a vcn fa vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn3b d1b vcn fb vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4a d1a pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4b d1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output stage
xn5a outp d1a vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 m=3 as=2.9 ad=2.9 ps=20.58 pd=20.58
xn5b outn d1b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 m=3 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp6a outp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; sources the reset path current
xp6b outn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; sources the reset path current

* miller compensation
xrza outp za vss sky130_fd_pr__res_high_po w=1.41 l=7.5 ; nulling resistor
xrzb outn zb vss sky130_fd_pr__res_high_po w=1.41 l=7.5 ; nulling resistor
xcca za d1a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccb zb d1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode feedback
xn9 cs nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn7 cmc sense cs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn8 vdd vcm cs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp10 cmc pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; no more than the tail, so the sinks can shut off
xc10 cmc vcn m10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches the sink drain level
xn10 m10 cmc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* start-up
xsua cmc inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; off below 0.6 v
xsub cmc inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; off below 0.6 v
.ends

.subckt opamp_sense outp outn sense vss
xrsa1 outp rsa_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsa2 rsa_1 rsa_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsa3 rsa_2 rsa_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsa4 rsa_3 rsa_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsa5 rsa_4 rsa_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsa6 rsa_5 rsa_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsa7 rsa_6 rsa_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsa8 rsa_7 rsa_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsa9 rsa_8 rsa_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsa10 rsa_9 sense vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsb1 outn rsb_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsb2 rsb_1 rsb_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsb3 rsb_2 rsb_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsb4 rsb_3 rsb_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsb5 rsb_4 rsb_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsb6 rsb_5 rsb_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsb7 rsb_6 rsb_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsb8 rsb_7 rsb_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsb9 rsb_8 rsb_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrsb10 rsb_9 sense vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xcsa outp sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcsb outn sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends
