.subckt rx8 a b vss
x1 a m vss rx4
x2 m b vss rx4
.ends rx8
