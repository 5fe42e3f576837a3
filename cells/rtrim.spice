.subckt rtrim a b vss length=1
xr a b vss sky130_fd_pr__res_high_po w=1.41 l={length} ; unit width, so it tracks the strings
.ends rtrim
