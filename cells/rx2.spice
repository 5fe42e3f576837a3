.subckt rx2 a b vss
x1 a m vss runit
x2 m b vss runit
.ends rx2
