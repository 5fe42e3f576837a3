.subckt runit a b vss
xr a b vss sky130_fd_pr__res_high_po w=1.41 l=7.5 ; one unit, about 2.0 k at tt
.ends runit
