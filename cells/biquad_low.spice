.subckt biquad_low inp inn outp outn wide c0 c1 c2 c3 c4 c5 vcm vbp vbn vbsink vdd vss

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
xc1p k1p vg1n b0 b1 b2 b3 b4 b5 vss capbank_wired
xc1n k1n vg1p b0 b1 b2 b3 b4 b5 vss capbank_wired

* lossless integrator
xa2 vg2p vg2n o2p o2n vcm vbp vbn vdd vss opamp
xl2p o2p k2p vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xl2n o2n k2n vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xc2p k2p vg2n b0 b1 b2 b3 b4 b5 vss capbank_wired
xc2n k2n vg2p b0 b1 b2 b3 b4 b5 vss capbank_wired

* narrow paths
xinp1 inp inp_1 vss rx16
xinp2 inp_1 inp_2 vss rx8
xinp3 inp_2 inp_3 vss rx2
xinpt inp_3 inp_end vss rtrim length=2.51
xsinp inp_end narrow_on vg1n vss sky130_fd_pr__nfet_01v8 w=5.38 l=0.15 as=1.560 ad=1.560 ps=11.34 pd=11.34 ; r_on near 0.4% of the path
xinn1 inn inn_1 vss rx16
xinn2 inn_1 inn_2 vss rx8
xinn3 inn_2 inn_3 vss rx2
xinnt inn_3 inn_end vss rtrim length=2.51
xsinn inn_end narrow_on vg1p vss sky130_fd_pr__nfet_01v8 w=5.38 l=0.15 as=1.560 ad=1.560 ps=11.34 pd=11.34 ; r_on near 0.4% of the path
xqnp1 outn qnp_1 vss rx32
xqnp2 qnp_1 qnp_2 vss rx16
xqnp3 qnp_2 qnp_3 vss rx4
xqnpt qnp_3 qnp_end vss rtrim length=2.42
xsqnp qnp_end narrow_on vg1n vss sky130_fd_pr__nfet_01v8 w=2.71 l=0.15 as=0.786 ad=0.786 ps=6.00 pd=6.00 ; r_on near 0.4% of the path
xqnn1 outp qnn_1 vss rx32
xqnn2 qnn_1 qnn_2 vss rx16
xqnn3 qnn_2 qnn_3 vss rx4
xqnnt qnn_3 qnn_end vss rtrim length=2.42
xsqnn qnn_end narrow_on vg1p vss sky130_fd_pr__nfet_01v8 w=2.71 l=0.15 as=0.786 ad=0.786 ps=6.00 pd=6.00 ; r_on near 0.4% of the path
xfnp1 o2n fnp_1 vss rx8
xfnp2 fnp_1 fnp_2 vss rx2
xfnp3 fnp_2 fnp_3 vss runit
xfnpt fnp_3 fnp_end vss rtrim length=4.75
xsfnp fnp_end narrow_on vg1n vss sky130_fd_pr__nfet_01v8 w=12.16 l=0.15 as=3.526 ad=3.526 ps=24.90 pd=24.90 ; r_on near 0.4% of the path
xfnn1 o2p fnn_1 vss rx8
xfnn2 fnn_1 fnn_2 vss rx2
xfnn3 fnn_2 fnn_3 vss runit
xfnnt fnn_3 fnn_end vss rtrim length=4.75
xsfnn fnn_end narrow_on vg1p vss sky130_fd_pr__nfet_01v8 w=12.16 l=0.15 as=3.526 ad=3.526 ps=24.90 pd=24.90 ; r_on near 0.4% of the path
xgnp1 outn gnp_1 vss rx8
xgnp2 gnp_1 gnp_2 vss rx2
xgnp3 gnp_2 gnp_3 vss runit
xgnpt gnp_3 gnp_end vss rtrim length=4.75
xsgnp gnp_end narrow_on vg2n vss sky130_fd_pr__nfet_01v8 w=12.16 l=0.15 as=3.526 ad=3.526 ps=24.90 pd=24.90 ; r_on near 0.4% of the path
xgnn1 outp gnn_1 vss rx8
xgnn2 gnn_1 gnn_2 vss rx2
xgnn3 gnn_2 gnn_3 vss runit
xgnnt gnn_3 gnn_end vss rtrim length=4.75
xsgnn gnn_end narrow_on vg2p vss sky130_fd_pr__nfet_01v8 w=12.16 l=0.15 as=3.526 ad=3.526 ps=24.90 pd=24.90 ; r_on near 0.4% of the path
xk1np vg1p vbsink 1np_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 sink units, 1.47 wanted
xk1npf vg1p vbsink 1np_s vss sky130_fd_pr__nfet_01v8 w=1 l=2.36 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.47 of a unit by length
xks1np 1np_s narrow_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk1nn vg1n vbsink 1nn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 sink units, 1.47 wanted
xk1nnf vg1n vbsink 1nn_s vss sky130_fd_pr__nfet_01v8 w=1 l=2.36 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.47 of a unit by length
xks1nn 1nn_s narrow_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk2npf vg2p vbsink 2np_s vss sky130_fd_pr__nfet_01v8 w=1 l=1.16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.89 of a unit by length
xks2np 2np_s narrow_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk2nnf vg2n vbsink 2nn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1.16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.89 of a unit by length
xks2nn 2nn_s narrow_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss

* wide paths
xiwp1 inp iwp_1 vss rx8
xiwp2 iwp_1 iwp_2 vss rx4
xiwp3 iwp_2 iwp_3 vss rx2
xiwp4 iwp_3 iwp_4 vss runit
xiwpt iwp_4 iwp_end vss rtrim length=4.53
xsiwp iwp_end wide_on vg1n vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 as=2.633 ad=2.633 ps=18.74 pd=18.74 ; r_on near 0.4% of the path
xiwn1 inn iwn_1 vss rx8
xiwn2 iwn_1 iwn_2 vss rx4
xiwn3 iwn_2 iwn_3 vss rx2
xiwn4 iwn_3 iwn_4 vss runit
xiwnt iwn_4 iwn_end vss rtrim length=4.53
xsiwn iwn_end wide_on vg1p vss sky130_fd_pr__nfet_01v8 w=9.08 l=0.15 as=2.633 ad=2.633 ps=18.74 pd=18.74 ; r_on near 0.4% of the path
xqwp1 outn qwp_1 vss rx32
xqwp2 qwp_1 qwp_2 vss runit
xqwpt qwp_2 qwp_end vss rtrim length=2.31
xsqwp qwp_end wide_on vg1n vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 as=1.232 ad=1.232 ps=9.08 pd=9.08 ; r_on near 0.4% of the path
xqwn1 outp qwn_1 vss rx32
xqwn2 qwn_1 qwn_2 vss runit
xqwnt qwn_2 qwn_end vss rtrim length=2.31
xsqwn qwn_end wide_on vg1p vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 as=1.232 ad=1.232 ps=9.08 pd=9.08 ; r_on near 0.4% of the path
xfwp1 o2n fwp_1 vss rx8
xfwp2 fwp_1 fwp_2 vss rx4
xfwp3 fwp_2 fwp_3 vss runit
xfwpt fwp_3 fwp_end vss rtrim length=7.62
xsfwp fwp_end wide_on vg1n vss sky130_fd_pr__nfet_01v8 w=10.14 l=0.15 as=2.941 ad=2.941 ps=20.86 pd=20.86 ; r_on near 0.4% of the path
xfwn1 o2p fwn_1 vss rx8
xfwn2 fwn_1 fwn_2 vss rx4
xfwn3 fwn_2 fwn_3 vss runit
xfwnt fwn_3 fwn_end vss rtrim length=7.62
xsfwn fwn_end wide_on vg1p vss sky130_fd_pr__nfet_01v8 w=10.14 l=0.15 as=2.941 ad=2.941 ps=20.86 pd=20.86 ; r_on near 0.4% of the path
xgwp1 outn gwp_1 vss rx8
xgwp2 gwp_1 gwp_2 vss rx4
xgwp3 gwp_2 gwp_3 vss runit
xgwpt gwp_3 gwp_end vss rtrim length=7.62
xsgwp gwp_end wide_on vg2n vss sky130_fd_pr__nfet_01v8 w=10.14 l=0.15 as=2.941 ad=2.941 ps=20.86 pd=20.86 ; r_on near 0.4% of the path
xgwn1 outp gwn_1 vss rx8
xgwn2 gwn_1 gwn_2 vss rx4
xgwn3 gwn_2 gwn_3 vss runit
xgwnt gwn_3 gwn_end vss rtrim length=7.62
xsgwn gwn_end wide_on vg2p vss sky130_fd_pr__nfet_01v8 w=10.14 l=0.15 as=2.941 ad=2.941 ps=20.86 pd=20.86 ; r_on near 0.4% of the path
xk1wp vg1p vbsink 1wp_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 sink units, 1.69 wanted
xk1wpf vg1p vbsink 1wp_s vss sky130_fd_pr__nfet_01v8 w=1 l=1.55 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.69 of a unit by length
xks1wp 1wp_s wide_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk1wn vg1n vbsink 1wn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 sink units, 1.69 wanted
xk1wnf vg1n vbsink 1wn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1.55 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.69 of a unit by length
xks1wn 1wn_s wide_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk2wpf vg2p vbsink 2wp_s vss sky130_fd_pr__nfet_01v8 w=1 l=1.43 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.74 of a unit by length
xks2wp 2wp_s wide_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss
xk2wnf vg2n vbsink 2wn_s vss sky130_fd_pr__nfet_01v8 w=1 l=1.43 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.74 of a unit by length
xks2wn 2wn_s wide_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.160 ad=1.160 ps=8.58 pd=8.58 ; mode switch at vss

* estimated wiring, 0.1 fF per um
cwoutn outn vss 20f
cwoutp outp vss 20f
cwo2p o2p vss 20f
cwo2n o2n vss 20f
cwvg1p vg1p vss 10f
cwvg1n vg1n vss 10f
cwvg2p vg2p vss 10f
cwvg2n vg2n vss 10f
.ends biquad_low
