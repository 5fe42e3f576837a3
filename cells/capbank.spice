.subckt capbank out vg b0 b1 b2 b3 b4 b5 vss

* fixed part, 59 units
xf1 out vg capunit ; every unit is the drawn unit cell
xf2 out vg capunit
xf3 out vg capunit
xf4 out vg capunit
xf5 out vg capunit
xf6 out vg capunit
xf7 out vg capunit
xf8 out vg capunit
xf9 out vg capunit
xf10 out vg capunit
xf11 out vg capunit
xf12 out vg capunit
xf13 out vg capunit
xf14 out vg capunit
xf15 out vg capunit
xf16 out vg capunit
xf17 out vg capunit
xf18 out vg capunit
xf19 out vg capunit
xf20 out vg capunit
xf21 out vg capunit
xf22 out vg capunit
xf23 out vg capunit
xf24 out vg capunit
xf25 out vg capunit
xf26 out vg capunit
xf27 out vg capunit
xf28 out vg capunit
xf29 out vg capunit
xf30 out vg capunit
xf31 out vg capunit
xf32 out vg capunit
xf33 out vg capunit
xf34 out vg capunit
xf35 out vg capunit
xf36 out vg capunit
xf37 out vg capunit
xf38 out vg capunit
xf39 out vg capunit
xf40 out vg capunit
xf41 out vg capunit
xf42 out vg capunit
xf43 out vg capunit
xf44 out vg capunit
xf45 out vg capunit
xf46 out vg capunit
xf47 out vg capunit
xf48 out vg capunit
xf49 out vg capunit
xf50 out vg capunit
xf51 out vg capunit
xf52 out vg capunit
xf53 out vg capunit
xf54 out vg capunit
xf55 out vg capunit
xf56 out vg capunit
xf57 out vg capunit
xf58 out vg capunit
xf59 out vg capunit

* bit 0, 1 unit
xb0u1 out plate0 capunit
xs0 plate0 b0 vg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 2 um a unit, r_on c under 30 ps at slow_hot

* bit 1, 2 units
xb1u1 out plate1 capunit
xb1u2 out plate1 capunit
xs1 plate1 b1 vg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; scales with the bit

* bit 2, 4 units
xb2u1 out plate2 capunit
xb2u2 out plate2 capunit
xb2u3 out plate2 capunit
xb2u4 out plate2 capunit
xs2 plate2 b2 vg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; scales with the bit

* bit 3, 8 units
xb3u1 out plate3 capunit
xb3u2 out plate3 capunit
xb3u3 out plate3 capunit
xb3u4 out plate3 capunit
xb3u5 out plate3 capunit
xb3u6 out plate3 capunit
xb3u7 out plate3 capunit
xb3u8 out plate3 capunit
xs3 plate3 b3 vg vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; scales with the bit

* bit 4, 16 units
xb4u1 out plate4 capunit
xb4u2 out plate4 capunit
xb4u3 out plate4 capunit
xb4u4 out plate4 capunit
xb4u5 out plate4 capunit
xb4u6 out plate4 capunit
xb4u7 out plate4 capunit
xb4u8 out plate4 capunit
xb4u9 out plate4 capunit
xb4u10 out plate4 capunit
xb4u11 out plate4 capunit
xb4u12 out plate4 capunit
xb4u13 out plate4 capunit
xb4u14 out plate4 capunit
xb4u15 out plate4 capunit
xb4u16 out plate4 capunit
xs4 plate4 b4 vg vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; scales with the bit

* bit 5, 32 units
xb5u1 out plate5 capunit
xb5u2 out plate5 capunit
xb5u3 out plate5 capunit
xb5u4 out plate5 capunit
xb5u5 out plate5 capunit
xb5u6 out plate5 capunit
xb5u7 out plate5 capunit
xb5u8 out plate5 capunit
xb5u9 out plate5 capunit
xb5u10 out plate5 capunit
xb5u11 out plate5 capunit
xb5u12 out plate5 capunit
xb5u13 out plate5 capunit
xb5u14 out plate5 capunit
xb5u15 out plate5 capunit
xb5u16 out plate5 capunit
xb5u17 out plate5 capunit
xb5u18 out plate5 capunit
xb5u19 out plate5 capunit
xb5u20 out plate5 capunit
xb5u21 out plate5 capunit
xb5u22 out plate5 capunit
xb5u23 out plate5 capunit
xb5u24 out plate5 capunit
xb5u25 out plate5 capunit
xb5u26 out plate5 capunit
xb5u27 out plate5 capunit
xb5u28 out plate5 capunit
xb5u29 out plate5 capunit
xb5u30 out plate5 capunit
xb5u31 out plate5 capunit
xb5u32 out plate5 capunit
xs5 plate5 b5 vg vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 as=18.56 ad=18.56 ps=128.58 pd=128.58 ; scales with the bit
.ends
