.subckt bias vdd vss vcm vbp vbn vbsink

* beta multiplier
xpc1 vbl pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; wide for headroom at 1.62 v
xpc2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xn1 vbl vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; weak inversion, so the current is nearly ptat
xn2 pg vbl rs vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; four times xn1
xrs1 rs rs_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5 ; sets 20u at tt
xrs2 rs_1 vss vss sky130_fd_pr__res_high_po w=1.41 l=6.3

* start-up
xsu1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; weak pull-up
xsu2 st vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; releases the kick once running
xsu3 pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* vbn
xpn vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xnn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; twice the convention device

* vbp, following (vcm-vt)/r like the replica reset current
xnr pw vbsink vss vss sky130_fd_pr__nfet_01v8 w=0.80 l=1 as=0.232 ad=0.232 ps=2.180 pd=2.180 ; width trimmed for 20u at tt, drain near vt as for xref
xpw pw pw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xpy nx pw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xnx nx nx vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; low vdsat, so xnp keeps its current at 0.2 v
xnp vbp nx vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xpp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice the convention device

* sink reference
xdt1 vdd dt_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt2 dt_1 dt_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt3 dt_2 dt_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt4 dt_3 dt_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt5 dt_4 dt_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt6 dt_5 dt_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt7 dt_6 dt_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt8 dt_7 dt_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt9 dt_8 dt_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt10 dt_9 dt_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt11 dt_10 dt_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt12 dt_11 dt_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt13 dt_12 dt_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt14 dt_13 dt_14 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt15 dt_14 dt_15 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt16 dt_15 dt_16 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt17 dt_16 dt_17 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt18 dt_17 dt_18 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt19 dt_18 dt_19 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt20 dt_19 dt_20 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt21 dt_20 dt_21 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt22 dt_21 dt_22 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt23 dt_22 dt_23 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt24 dt_23 dt_24 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt25 dt_24 dt_25 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt26 dt_25 dt_26 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt27 dt_26 dt_27 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt28 dt_27 dt_28 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt29 dt_28 dt_29 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt30 dt_29 dt_30 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt31 dt_30 dt_31 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt32 dt_31 dt_32 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt33 dt_32 dt_33 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt34 dt_33 dt_34 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt35 dt_34 dt_35 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt36 dt_35 dt_36 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt37 dt_36 dt_37 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt38 dt_37 dt_38 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt39 dt_38 dt_39 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt40 dt_39 dt_40 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt41 dt_40 dt_41 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt42 dt_41 dt_42 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt43 dt_42 dt_43 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt44 dt_43 dt_44 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt45 dt_44 dt_45 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdt46 dt_45 vt vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb1 vt db_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5 ; vt at 7/30 of vdd
xdb2 db_1 db_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb3 db_2 db_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb4 db_3 db_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb5 db_4 db_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb6 db_5 db_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb7 db_6 db_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb8 db_7 db_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb9 db_8 db_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb10 db_9 db_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb11 db_10 db_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb12 db_11 db_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb13 db_12 db_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xdb14 db_13 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr1 vdd rr_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5 ; 23/8 of 20k, so 20k carries (vcm-vt)
xrr2 rr_1 rr_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr3 rr_2 rr_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr4 rr_3 rr_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr5 rr_4 rr_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr6 rr_5 rr_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr7 rr_6 rr_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr8 rr_7 rr_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr9 rr_8 rr_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr10 rr_9 rr_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr11 rr_10 rr_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr12 rr_11 rr_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr13 rr_12 rr_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr14 rr_13 rr_14 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr15 rr_14 rr_15 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr16 rr_15 rr_16 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr17 rr_16 rr_17 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr18 rr_17 rr_18 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr19 rr_18 rr_19 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr20 rr_19 rr_20 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr21 rr_20 rr_21 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr22 rr_21 rr_22 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr23 rr_22 rr_23 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr24 rr_23 rr_24 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr25 rr_24 rr_25 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr26 rr_25 rr_26 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr27 rr_26 rr_27 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr28 rr_27 rr_28 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrr29 rr_28 x vss sky130_fd_pr__res_high_po w=1.41 l=5.32
xref x vbsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; the sink convention device, drain at vt
xpa ta pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 5u tail
xpx da x ta ta sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; bulk at the source for headroom at 1.62 v
xpv vbsink vt ta ta sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xnd da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xno vbsink da vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs vbsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; dominant pole of the servo
.ends
