.subckt rx16 a b vss
x1 a m vss rx8
x2 m b vss rx8
.ends rx16
