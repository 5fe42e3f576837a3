.subckt capunit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17 ; drawn once, so every bank carries the same plate parasitics; 3.17 um with its 1.4 fF of drawn parasitic matches the 3.28 um unit
.ends capunit
