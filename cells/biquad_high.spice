.subckt biquad_high inp inn outp outn wide c0 c1 c2 c3 c4 c5 vcm vbp vbn vbsink vdd vss

* mode and code drivers
xdw wide wide_on vdd vss driver
xmp narrow_on wide_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; complement for the narrow paths
xmn narrow_on wide_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.290 ad=0.290 ps=2.58 pd=2.58 ; complement for the narrow paths
xd0 c0 b0 vdd vss driver
xd1 c1 b1 vdd vss driver
xd2 c2 b2 vdd vss driver
xd3 c3 b3 vdd vss driver
xd4 c4 b4 vdd vss driver
xd5 c5 b5 vdd vss driver

* lossy integrator
xa1 vg1p vg1n outn outp vcm vbp vbn vdd vss opamp
xl1p outn k1p vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xl1n outp k1n vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xc1p k1p vg1n b0 b1 b2 b3 b4 b5 vss capbank
xc1n k1n vg1p b0 b1 b2 b3 b4 b5 vss capbank

* lossless integrator
xa2 vg2p vg2n o2p o2n vcm vbp vbn vdd vss opamp
xl2p o2p k2p vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xl2n o2n k2n vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xc2p k2p vg2n b0 b1 b2 b3 b4 b5 vss capbank
xc2n k2n vg2p b0 b1 b2 b3 b4 b5 vss capbank

* narrow paths
xinp1 inp inp_1 vss rx16
xinp2 inp_1 inp_2 vss rx2
xinpt inp_2 inp_end vss rtrim length=2.04
xsinp inp_end narrow_on vg1n vss sky130_fd_pr__nfet_01v8 w=7.74 l=0.15 as=2.245 ad=2.245 ps=16.06 pd=16.06 ; r_on near 0.4% of the path
xinn1 inn inn_1 vss rx16
xinn2 inn_1 inn_2 vss rx2
xinnt inn_2 inn_end vss rtrim length=2.04
xsinn inn_end narrow_on vg1p vss sky130_fd_pr__nfet_01v8 w=7.74 l=0.15 as=2.245 ad=2.245 ps=16.06 pd=16.06 ; r_on near 0.4% of the path
xqnp1 outn qnp_1 vss rx32
xqnp2 qnp_1 qnp_2 vss rx2
xqnp3 qnp_2 qnp_3 vss runit
xqnpt qnp_3 qnp_end vss rtrim length=5.66
xsqnp qnp_end narrow_on vg1n vss sky130_fd_pr__nfet_01v8 w=3.97 l=0.15 as=1.151 ad=1.151 ps=8.52 pd=8.52 ; r_on near 0.4% of the path
xqnn1 outp qnn_1 vss rx32
xqnn2 qnn_1 qnn_2 vss rx2
xqnn3 qnn_2 qnn_3 vss runit
xqnnt qnn_3 qnn_end vss rtrim length=5.66
xsqnn qnn_end narrow_on vg1p vss sky130_fd_pr__nfet_01v8 w=3.97 l=0.15 as=1.151 ad=1.151 ps=8.52 pd=8.52 ; r_on near 0.4% of the path
xfnp1 o2n fnp_1 vss rx4
xfnp2 fnp_1 fnp_2 vss rx2
xfnp3 fnp_2 fnp_3 vss runit
xfnpt fnp_3 fnp_end vss rtrim length=7.45
xsfnp fnp_end narrow_on vg1n vss sky130_fd_pr__nfet_01v8 w=17.78 l=0.15 as=5.156 ad=5.156 ps=36.14 pd=36.14 ; r_on near 0.4% of the path
xfnn1 o2p fnn_1 vss rx4
xfnn2 fnn_1 fnn_2 vss rx2
xfnn3 fnn_2 fnn_3 vss runit
xfnnt fnn_3 fnn_end vss rtrim length=7.45
xsfnn fnn_end narrow_on vg1p vss sky130_fd_pr__nfet_01v8 w=17.78 l=0.15 as=5.156 ad=5.156 ps=36.14 pd=36.14 ; r_on near 0.4% of the path
xgnp1 outn gnp_1 vss rx4
xgnp2 gnp_1 gnp_2 vss rx2
xgnp3 gnp_2 gnp_3 vss runit
xgnpt gnp_3 gnp_end vss rtrim length=7.45
xsgnp gnp_end narrow_on vg2n vss sky130_fd_pr__nfet_01v8 w=17.78 l=0.15 as=5.156 ad=5.156 ps=36.14 pd=36.14 ; r_on near 0.4% of the path
xgnn1 outp gnn_1 vss rx4
xgnn2 gnn_1 gnn_2 vss rx2
xgnn3 gnn_2 gnn_3 vss runit
xgnnt gnn_3 gnn_end vss rtrim length=7.45
xsgnn gnn_end narrow_on vg2p vss sky130_fd_pr__nfet_01v8 w=17.78 l=0.15 as=5.156 ad=5.156 ps=36.14 pd=36.14 ; r_on near 0.4% of the path
xk1np vg1p vbsink 1np_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 2 sink units, 2.15 wanted
xk1npf vg1p vbsink 1np_s vss sky130_fd_pr__nfet_01v8 w=1 l=7.41 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.15 of a unit by length
xks1np 1np_s narrow_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk1nn vg1n vbsink 1nn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 2 sink units, 2.15 wanted
xk1nnf vg1n vbsink 1nn_s vss sky130_fd_pr__nfet_01v8 w=1 l=7.41 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.15 of a unit by length
xks1nn 1nn_s narrow_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk2np vg2p vbsink 2np_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 sink units, 1.30 wanted
xk2npf vg2p vbsink 2np_s vss sky130_fd_pr__nfet_01v8 w=1 l=3.78 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.30 of a unit by length
xks2np 2np_s narrow_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk2nn vg2n vbsink 2nn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 sink units, 1.30 wanted
xk2nnf vg2n vbsink 2nn_s vss sky130_fd_pr__nfet_01v8 w=1 l=3.78 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.30 of a unit by length
xks2nn 2nn_s narrow_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss

* wide paths
xiwp1 inp iwp_1 vss rx4
xiwp2 iwp_1 iwp_2 vss rx2
xiwp3 iwp_2 iwp_3 vss runit
xiwpt iwp_3 iwp_end vss rtrim length=3.10
xsiwp iwp_end wide_on vg1n vss sky130_fd_pr__nfet_01v8 w=18.96 l=0.15 as=5.498 ad=5.498 ps=38.50 pd=38.50 ; r_on near 0.4% of the path
xiwn1 inn iwn_1 vss rx4
xiwn2 iwn_1 iwn_2 vss rx2
xiwn3 iwn_2 iwn_3 vss runit
xiwnt iwn_3 iwn_end vss rtrim length=3.10
xsiwn iwn_end wide_on vg1p vss sky130_fd_pr__nfet_01v8 w=18.96 l=0.15 as=5.498 ad=5.498 ps=38.50 pd=38.50 ; r_on near 0.4% of the path
xqwp1 outn qwp_1 vss rx8
xqwp2 qwp_1 qwp_2 vss rx4
xqwp3 qwp_2 qwp_3 vss rx2
xqwp4 qwp_3 qwp_4 vss runit
xqwpt qwp_4 qwp_end vss rtrim length=3.09
xsqwp qwp_end wide_on vg1n vss sky130_fd_pr__nfet_01v8 w=9.17 l=0.15 as=2.659 ad=2.659 ps=18.92 pd=18.92 ; r_on near 0.4% of the path
xqwn1 outp qwn_1 vss rx8
xqwn2 qwn_1 qwn_2 vss rx4
xqwn3 qwn_2 qwn_3 vss rx2
xqwn4 qwn_3 qwn_4 vss runit
xqwnt qwn_4 qwn_end vss rtrim length=3.09
xsqwn qwn_end wide_on vg1p vss sky130_fd_pr__nfet_01v8 w=9.17 l=0.15 as=2.659 ad=2.659 ps=18.92 pd=18.92 ; r_on near 0.4% of the path
xfwp1 o2n fwp_1 vss rx4
xfwp2 fwp_1 fwp_2 vss rx2
xfwpt fwp_2 fwp_end vss rtrim length=3.65
xsfwp fwp_end wide_on vg1n vss sky130_fd_pr__nfet_01v8 w=21.67 l=0.15 as=6.284 ad=6.284 ps=43.92 pd=43.92 ; r_on near 0.4% of the path
xfwn1 o2p fwn_1 vss rx4
xfwn2 fwn_1 fwn_2 vss rx2
xfwnt fwn_2 fwn_end vss rtrim length=3.65
xsfwn fwn_end wide_on vg1p vss sky130_fd_pr__nfet_01v8 w=21.67 l=0.15 as=6.284 ad=6.284 ps=43.92 pd=43.92 ; r_on near 0.4% of the path
xgwp1 outn gwp_1 vss rx4
xgwp2 gwp_1 gwp_2 vss rx2
xgwpt gwp_2 gwp_end vss rtrim length=3.65
xsgwp gwp_end wide_on vg2n vss sky130_fd_pr__nfet_01v8 w=21.67 l=0.15 as=6.284 ad=6.284 ps=43.92 pd=43.92 ; r_on near 0.4% of the path
xgwn1 outp gwn_1 vss rx4
xgwn2 gwn_1 gwn_2 vss rx2
xgwnt gwn_2 gwn_end vss rtrim length=3.65
xsgwn gwn_end wide_on vg2p vss sky130_fd_pr__nfet_01v8 w=21.67 l=0.15 as=6.284 ad=6.284 ps=43.92 pd=43.92 ; r_on near 0.4% of the path
xk1wp vg1p vbsink 1wp_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 3 sink units, 3.64 wanted
xk1wpf vg1p vbsink 1wp_s vss sky130_fd_pr__nfet_01v8 w=1 l=1.71 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.64 of a unit by length
xks1wp 1wp_s wide_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk1wn vg1n vbsink 1wn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 3 sink units, 3.64 wanted
xk1wnf vg1n vbsink 1wn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1.71 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.64 of a unit by length
xks1wn 1wn_s wide_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk2wp vg2p vbsink 2wp_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 sink units, 1.58 wanted
xk2wpf vg2p vbsink 2wp_s vss sky130_fd_pr__nfet_01v8 w=1 l=1.89 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.58 of a unit by length
xks2wp 2wp_s wide_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk2wn vg2n vbsink 2wn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 sink units, 1.58 wanted
xk2wnf vg2n vbsink 2wn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1.89 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.58 of a unit by length
xks2wn 2wn_s wide_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss

.ends biquad_high
