.subckt clkbuf_chain in out xout vdd vss
xcouple in gate sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ 150 fF against about 15 fF of gate and Miller
xbias gate first vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm holds the gate at the trip point and settles in 4 ns

* FIRST
xp1 first gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 m=2 mult=2 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ 2.6:1 balances rise and fall
xn1 first gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small input keeps the CML node fast and the standing current low

* SECOND
xp2 xout first vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 m=2 mult=2 ad=1.51 as=1.51 pd=10.98 ps=10.98 $ fan-out near one, the first stage still slews on a slow input
xn2 xout first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out near one

* DRIVER
xp3 out xout vdd vdd sky130_fd_pr__pfet_01v8 w=5.72 l=0.15 m=5 mult=5 ad=1.66 as=1.66 pd=12.02 ps=12.02 $ 54 ps rise into 165 fF at tt, a smaller driver lets the duty cycle drift past 51 % at 85 C
xn3 out xout vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 m=3 mult=3 ad=1.1 as=1.1 pd=8.18 ps=8.18 $ 2.5:1 centres the duty cycle between -40 and 85 C
.ends clkbuf_chain

.subckt clkbuf inp inn ck ckb vbn vdd vss

* CML INPUT
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three bias units, 150 uA
xinp on inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches fully within 0.3 V of input
xinn op inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xinp
xloadp vdd op vss sky130_fd_pr__res_high_po w=1.41 l=15.2 $ 4.3 kohm, 0.64 V swing each side
xloadn vdd on vss sky130_fd_pr__res_high_po w=1.41 l=15.2 $ matched to xloadp

* CMOS CHAINS
xchaink on ck xk vdd vss clkbuf_chain
xchainb op ckb xb vdd vss clkbuf_chain

* CROSS COUPLING
xpkb xb xk vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ 3/8 of the second stage, pulls the crossings together
xnkb xb xk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 3/8 of the second stage
xpbk xk xb vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ as xpkb
xnbk xk xb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xnkb
.ends clkbuf
