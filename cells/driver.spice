.subckt driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; small input load
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum width
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 as=0.7 ad=0.7 ps=5.38 pd=5.38 ; 0.4 ns rise into a 32-unit switch gate
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.23 ad=0.23 ps=2.18 pd=2.18 ; 0.35 ns fall into the same load
.ends
