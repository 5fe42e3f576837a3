.subckt capunit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28 ; drawn once, so every bank carries the same plate parasitics
.ends capunit
