.subckt clkbuf_chain in out xout vdd vss
xcouple in gate sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ 150 fF against about 20 fF of gate and Miller
xbias gate first vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm holds the gate at the trip point and settles in 4 ns

* FIRST
xp1 first gate vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 m=2 ad=1.51 as=1.51 pd=10.98 ps=10.98 $ 2.6:1 balances rise and fall
xn1 first gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm near 3 mS at the trip point

* SECOND
xp2 xout first vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 m=4 ad=1.51 as=1.51 pd=10.98 ps=10.98 $ fan-out of two from the first
xn2 xout first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of two from the first

* DRIVER
xp3 out xout vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 m=8 ad=1.89 as=1.89 pd=13.58 ps=13.58 $ 50 ps rise into 180 fF
xn3 out xout vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 45 ps fall into 180 fF
.ends clkbuf_chain

.subckt clkbuf inp inn ck ckb vbn vdd vss

* CML INPUT
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight bias units, 400 uA
xinp on inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches fully within 0.3 V of input
xinn op inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xinp
xloadp vdd op vss sky130_fd_pr__res_high_po w=1.41 l=5.7 $ 1.6 kohm, 0.64 V swing each side
xloadn vdd on vss sky130_fd_pr__res_high_po w=1.41 l=5.7 $ matched to xloadp

* CMOS CHAINS
xchaink on ck xk vdd vss clkbuf_chain
xchainb op ckb xb vdd vss clkbuf_chain

* CROSS COUPLING
xpkb xb xk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3/8 of the second stage, pulls the crossings together
xnkb xb xk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/8 of the second stage
xpbk xk xb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xpkb
xnbk xk xb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xnkb
.ends clkbuf
