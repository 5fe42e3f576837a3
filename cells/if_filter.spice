.subckt if_filter vdd vss inp inn outp outn refp refn vcm wide code0 code1 code2 code3 code4 code5
+ reset run strobe above below

* references
xvcm vdd vss vcm vcm
xbias vdd vss vcm vbp vbn vbsink bias

* signal path
xlow inp inn midp midn wide code0 code1 code2 code3 code4 code5 vcm vbp vbn vbsink vdd vss biquad_low
xhigh midp midn outp outn wide code0 code1 code2 code3 code4 code5 vcm vbp vbn vbsink vdd vss biquad_high

* tuning master
xreplica refp refn stepp stepn reset run code0 code1 code2 code3 code4 code5 vcm vbp vbn vbsink vdd vss replica
xwindow stepp stepn refp refn reset strobe above below vbp vbn vdd vss window

* estimated wiring, 0.1 fF per um
cwcode0 code0 vss 60f
cwcode1 code1 vss 60f
cwcode2 code2 vss 60f
cwcode3 code3 vss 60f
cwcode4 code4 vss 60f
cwcode5 code5 vss 60f
cwmidp midp vss 30f
cwmidn midn vss 30f
cwvcm vcm vss 80f
cwvbp vbp vss 80f
cwvbn vbn vss 80f
cwvbsink vbsink vss 80f
.ends if_filter
