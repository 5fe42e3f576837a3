.subckt opamp inp inn outp outn vcm vbp vbn vdd vss
* the loop bench breaks the loop between these two halves
xcore inp inn outp outn sense vcm vbp vbn vdd vss opamp_core
xsense outp outn sense vss opamp_sense
.ends

.subckt opamp_core inp inn outp outn sense vcm vbp vbn vdd vss

* local bias
xnb pb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 10u, constant gm
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; low overdrive, 0.15 v of headroom is enough
xpl nl pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcl nl vcn nls vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; holds xnl at the fold level, like the sinks
xnl nls nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; low vdsat for the sinks and the cmfb tail
xpc vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcb vcn vcn cy vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; cascode density
xcy cy vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; sets the fold nodes near 0.2 v
xpv no vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 10u that follows (vcm-vt)/r like the load currents
xnv no no vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; long, so xnw copies it at 0.4 v
xnw po no vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xpo po po vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* folded cascode input stage, 80u tail
* copies made with m share one mismatch draw, so every device that sets the
* differential current is split into separate instances
xpt tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1a fa inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; short l and wide for 0.95 v of source-gate voltage at slow_cold
xp1b fb inn tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xn1a1 fa nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; fixed 30u, less than the 40u top source
xn1a2 fa nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn1a3 fa nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn1b1 fb nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn1b2 fb nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn1b3 fb nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn2a1 fa cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; cmfb share, long for low gm and area, as its gm is near the pair's
xn2a2 fa cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2a3 fa cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2a4 fa cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2a5 fa cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2b1 fb cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2b2 fb cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2b3 fb cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2b4 fb cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2b5 fb cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn3a d1a vcn fa vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; short, keeps the fold pole clear of the larger sinks
xn3b d1b vcn fb vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp4a1 d1a pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4a2 d1a pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4a3 d1a pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4a4 d1a pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4b1 d1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4b2 d1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4b3 d1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4b4 d1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output stage
xn5a outp d1a vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.2 m=3 as=3.77 ad=3.77 ps=26.58 pd=26.58 ; l=0.2 keeps 60 db at fast_hot
xn5b outn d1b vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.2 m=3 as=3.77 ad=3.77 ps=26.58 pd=26.58
xp6a outp po vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=38 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 380u, sources 240u into the replica reset path
xp6b outn po vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=38 as=1.16 ad=1.16 ps=8.58 pd=8.58

* miller compensation
xrza1 outp za1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5 ; 3.34k, zero between the loaded second pole and the fold pole
xrza2 za1 za vss sky130_fd_pr__res_high_po w=1.41 l=4.6 ; longer raises the gbw under the output load and lowers the replica margin
xrzb1 outn zb1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrzb2 zb1 zb vss sky130_fd_pr__res_high_po w=1.41 l=4.6
xcca za d1a sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 ; 0.24 pf
xccb zb d1b sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9

* common-mode feedback
xn9 cs nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn7 cmc sense cs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn8 vdd vcm cs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp10 cmc pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 50u, xn10 at balance plus half the tail
xc10 cmc vcn m10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; puts xn10 at the sink drain level
xn10 m10 cmc vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=1 m=5 as=0.957 ad=0.957 ps=7.18 pd=7.18 ; mirror near 1:1 keeps the cmc pole above the cmfb crossover

* start-up
* an input above about 0.8 v means the pair is off with the outputs stuck
* high after power-up, so these pull the cmfb node down and the sinks drop
* below the top sources, which lifts the second-stage gates
xsua cmc inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; nanoamps at 0.5 v, microamps above 0.8 v
xsub cmc inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the pair also loses its current when the supply is too low for its tail
* source, whatever the inputs. The sinks then hold the outputs at vdd, the
* feedback lifts the virtual grounds and keeps the pair off, which on a slow
* ramp latched or relaxed until 1.6 v at slow_cold. xsd conducts only while
* the tail node sits near vdd, and its mirror pulls the cmfb node down too.
xsd kick pb tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; nanoamps while the tail source keeps 0.3 v
xkd kick kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkm cmc kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; up to 20u, since a larger mirror rings the cmfb as the pair comes alive
.ends

.subckt opamp_sense outp outn sense vss
xrsa1 outp rsa_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5 ; 20k a side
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
xcsa outp sense sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; keeps the sensing flat past the cmfb crossover
xcsb outn sense sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
