.subckt rx4 a b vss
x1 a m vss rx2
x2 m b vss rx2
.ends rx4
