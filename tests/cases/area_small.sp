.subckt area_cell a b vss size=2
xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={size} mult={size}  $ 2.16 um2 each
xp a b vss vss sky130_fd_pr__pfet_01v8 w=8 l=0.25
+ nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 5.48 um2, w is already the width over both fingers
xr a b vss sky130_fd_pr__res_high_po w=1 l=10  $ 14.16 um2 with two heads of 2.08
.ends area_cell

.subckt rx_slice in out vss
xone in out vss area_cell size=3
xtwo in out vss area_cell m=2
xguard vss in sky130_fd_pr__diode_pw2nd_05v5 area=12.5 perim=0  $ 12.5 um2
xcap in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5  $ 50 um2
rstrap vss out sky130_fd_pr__res_generic_m1 w=2 l=8  $ 16 um2
cw_in in vss 5f  $ wire load, no area
.ends rx_slice
