.subckt rx32 a b vss
x1 a m vss rx16
x2 m b vss rx16
.ends rx32
