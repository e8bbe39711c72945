.subckt sampler inp inn clk cal vcm trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* CALIBRATION SWITCHES
* On a weak tie the input pair kicked its gates by 0.5 V while calibrating, so the search found another
* offset than the one seen in operation. The tie therefore matches the series switch, and vcm is held locally.
xcalinv calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static control, minimum size
xcalinvp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static control, minimum size
xserp inp cal gatep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS alone passes 1.6 V, 0.6 kOhm keeps the gate RC near 8 ps
xsern inn cal gaten vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS alone passes 1.6 V, 0.6 kOhm keeps the gate RC near 8 ps
xtiep vcm calb gatep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the series switch, so the gate sees the same source while calibrating
xtien vcm calb gaten vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the series switch, so the gate sees the same source while calibrating
xvcmcap vss vcm vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 100 fF holds vcm through the kickback, as the LA output and its wire do

* STRONGARM CORE
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 10 fF of gate keeps the clock load under 20 fF with the precharge
xinp intp gatep tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ W*L 1.5 um2 for 5.6 mV pair sigma, minimum L for speed at 1.6 V common mode
xinn intn gaten tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ W*L 1.5 um2 for 5.6 mV pair sigma, minimum L for speed at 1.6 V common mode
xlatnp latchp latchn intp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ regeneration gm, offset divided by the integration gain
xlatnn latchn latchp intn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ regeneration gm, offset divided by the integration gain
xlatpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ restores the losing side to vdd within the latch time
xlatpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ restores the losing side to vdd within the latch time

* PRECHARGE
xpreop latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets 10 fF within the 500 ps low phase
xpreon latchn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets 10 fF within the 500 ps low phase
xpreip intp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ clears the integrating node so no decision is remembered
xprein intn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ clears the integrating node so no decision is remembered
xequal latchp clk latchn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shorts the latch nodes so the loser's overshoot is not remembered
xequint intp clk intn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shorts the integrating nodes for the same reason

* OFFSET TRIM
* Binary-weighted MOS capacitors on the integrating nodes slow one side. A unit's gate is the node, and its
* source and drain go low to turn its channel on, which adds 0.5 fF, about 2 mV at typical. The code is turned into
* sign and magnitude: a positive code loads the inn side, a negative code loads the inp side with the
* complement of its low bits plus one extra unit. Every side carries 32 units, so the off state is balanced.
xsignb signb trim5 vdd vss sampler_buffer
xsign sign signb vdd vss sampler_buffer
xinvert0 trimb0 trim0 vdd vss sampler_buffer
xdecodep0 lowp0 trimb0 sign vdd vss sampler_decode
xdecoden0 lown0 trim0 signb vdd vss sampler_decode
xinvert1 trimb1 trim1 vdd vss sampler_buffer
xdecodep1 lowp1 trimb1 sign vdd vss sampler_decode
xdecoden1 lown1 trim1 signb vdd vss sampler_decode
xinvert2 trimb2 trim2 vdd vss sampler_buffer
xdecodep2 lowp2 trimb2 sign vdd vss sampler_decode
xdecoden2 lown2 trim2 signb vdd vss sampler_decode
xinvert3 trimb3 trim3 vdd vss sampler_buffer
xdecodep3 lowp3 trimb3 sign vdd vss sampler_decode
xdecoden3 lown3 trim3 signb vdd vss sampler_decode
xinvert4 trimb4 trim4 vdd vss sampler_buffer
xdecodep4 lowp4 trimb4 sign vdd vss sampler_decode
xdecoden4 lown4 trim4 signb vdd vss sampler_decode
xcapp0 lowp0 intp lowp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ 1 unit, 0.5 fF each with the channel on
xcapn0 lown0 intn lown0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ 1 unit, 0.5 fF each with the channel on
xcapp1 lowp1 intp lowp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2  $ 2 units, 0.5 fF each with the channel on
xcapn1 lown1 intn lown1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2  $ 2 units, 0.5 fF each with the channel on
xcapp2 lowp2 intp lowp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=4  $ 4 units, 0.5 fF each with the channel on
xcapn2 lown2 intn lown2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=4  $ 4 units, 0.5 fF each with the channel on
xcapp3 lowp3 intp lowp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=8  $ 8 units, 0.5 fF each with the channel on
xcapn3 lown3 intn lown3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=8  $ 8 units, 0.5 fF each with the channel on
xcapp4 lowp4 intp lowp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16  $ 16 units, 0.5 fF each with the channel on
xcapn4 lown4 intn lown4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16  $ 16 units, 0.5 fF each with the channel on
xcappx signb intp signb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ the unit added when negating
xcapnx vdd intn vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ dummy, always off, balances the extra unit

* SR LATCH
* A NAND input loads its latch node by a different capacitance when its output is high than when it is low,
* which gave 4 mV of hysteresis. Each latch node therefore also drives a dummy NAND that is always in the
* opposite state, so both nodes see the same load whatever the last decision was.
xnandp q qb latchp vdd vss sampler_nand
xnandn qb q latchn vdd vss sampler_nand
xdummyp spare_p q latchp vdd vss sampler_dummy
xdummyn spare_n qb latchn vdd vss sampler_dummy

.ends

.subckt sampler_buffer out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static bit, minimum size
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static bit, minimum size
.ends

.subckt sampler_decode out a b vdd vss
xna out a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the unit sources low while the node swings
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the unit sources low while the node swings
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum size
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum size
.ends

.subckt sampler_nand out hold set vdd vss
xnhold out hold mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clears the second output within 60 ps at the slow corner
xnset mid set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the pull-up strength so the output flips early on a falling latch node
xphold out hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only keeps the state, small to load the other output lightly
xpset out set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sets the output fast from the latch node
.ends

.subckt sampler_dummy out hold set vdd vss
xnhold out hold mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ only has to follow the state, minimum size
xnset mid set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the NAND it mirrors
xphold out hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ only has to follow the state, minimum size
xpset out set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the NAND it mirrors
.ends
