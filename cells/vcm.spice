.subckt vcm vdd vss vcm
xrt1 vdd rt_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt2 rt_1 rt_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt3 rt_2 rt_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt4 rt_3 rt_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt5 rt_4 rt_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt6 rt_5 rt_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt7 rt_6 rt_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt8 rt_7 rt_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt9 rt_8 rt_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt10 rt_9 rt_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt11 rt_10 rt_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt12 rt_11 rt_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt13 rt_12 rt_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt14 rt_13 rt_14 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt15 rt_14 rt_15 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt16 rt_15 rt_16 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt17 rt_16 rt_17 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt18 rt_17 rt_18 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt19 rt_18 rt_19 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrt20 rt_19 vcm vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb1 vcm rb_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb2 rb_1 rb_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb3 rb_2 rb_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb4 rb_3 rb_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb5 rb_4 rb_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb6 rb_5 rb_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb7 rb_6 rb_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb8 rb_7 rb_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb9 rb_8 rb_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb10 rb_9 rb_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb11 rb_10 rb_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb12 rb_11 rb_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb13 rb_12 rb_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb14 rb_13 rb_14 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb15 rb_14 rb_15 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb16 rb_15 rb_16 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb17 rb_16 rb_17 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb18 rb_17 rb_18 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb19 rb_18 rb_19 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrb20 rb_19 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xct vdd vcm sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; split so vcm follows vdd/2 on steps
xcb vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
