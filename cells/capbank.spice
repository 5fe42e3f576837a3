.subckt capbank out vg b0 b1 b2 b3 b4 b5 vss

* fixed part, 59 units
xf1 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28 ; the one unit of every integrating capacitor
xf2 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf3 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf4 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf5 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf6 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf7 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf8 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf9 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf10 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf11 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf12 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf13 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf14 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf15 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf16 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf17 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf18 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf19 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf20 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf21 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf22 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf23 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf24 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf25 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf26 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf27 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf28 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf29 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf30 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf31 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf32 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf33 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf34 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf35 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf36 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf37 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf38 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf39 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf40 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf41 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf42 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf43 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf44 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf45 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf46 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf47 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf48 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf49 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf50 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf51 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf52 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf53 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf54 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf55 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf56 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf57 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf58 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf59 out vg sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28

* bit 0, 1 unit
xb0u1 out plate0 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xs0 plate0 b0 vg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 2 um a unit, r_on c under 30 ps at slow_hot
cw0 plate0 vss 3.5f ; plate strap and route to its switch

* bit 1, 2 units
xb1u1 out plate1 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb1u2 out plate1 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xs1 plate1 b1 vg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; scales with the bit
cw1 plate1 vss 4.0f

* bit 2, 4 units
xb2u1 out plate2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb2u2 out plate2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb2u3 out plate2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb2u4 out plate2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xs2 plate2 b2 vg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; scales with the bit
cw2 plate2 vss 5.0f

* bit 3, 8 units
xb3u1 out plate3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb3u2 out plate3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb3u3 out plate3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb3u4 out plate3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb3u5 out plate3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb3u6 out plate3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb3u7 out plate3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb3u8 out plate3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xs3 plate3 b3 vg vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; scales with the bit
cw3 plate3 vss 7.0f

* bit 4, 16 units
xb4u1 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u2 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u3 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u4 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u5 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u6 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u7 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u8 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u9 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u10 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u11 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u12 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u13 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u14 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u15 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb4u16 out plate4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xs4 plate4 b4 vg vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; scales with the bit
cw4 plate4 vss 11.0f

* bit 5, 32 units
xb5u1 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u2 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u3 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u4 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u5 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u6 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u7 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u8 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u9 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u10 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u11 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u12 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u13 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u14 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u15 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u16 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u17 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u18 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u19 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u20 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u21 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u22 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u23 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u24 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u25 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u26 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u27 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u28 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u29 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u30 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u31 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xb5u32 out plate5 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xs5 plate5 b5 vg vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 as=18.56 ad=18.56 ps=128.58 pd=128.58 ; scales with the bit
cw5 plate5 vss 19.0f

* estimated wiring, straps across a 55 um by 60 um array
cwout out vss 70f
cwvg vg vss 70f
cwcouple out vg 4f
.ends
