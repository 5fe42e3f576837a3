.subckt capbank_wired out vg b0 b1 b2 b3 b4 b5 vss
xbank out vg b0 b1 b2 b3 b4 b5 vss capbank

* estimated wiring of a bank that is not drawn, straps across a 55 um by 60 um array
* The bit plates' own routes are left out, because the extracted unit cell
* already puts 1.1 fF a unit from each plate to the substrate.
cwout out vss 70f
cwvg vg vss 70f
cwcouple out vg 4f
.ends capbank_wired
