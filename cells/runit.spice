.subckt runit a b vss
xr a b vss sky130_fd_pr__res_high_po w=1.41 l=7.5 ; one unit, about 2.0 k at tt
.ends runit

* trim segment, shorter than a unit, same width
.subckt rtrim a b vss length=1
xr a b vss sky130_fd_pr__res_high_po w=1.41 l={length}
.ends rtrim

.subckt rx2 a b vss
x1 a m vss runit
x2 m b vss runit
.ends rx2

.subckt rx4 a b vss
x1 a m vss rx2
x2 m b vss rx2
.ends rx4

.subckt rx8 a b vss
x1 a m vss rx4
x2 m b vss rx4
.ends rx8

.subckt rx16 a b vss
x1 a m vss rx8
x2 m b vss rx8
.ends rx16

.subckt rx32 a b vss
x1 a m vss rx16
x2 m b vss rx16
.ends rx32
