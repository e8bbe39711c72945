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
* Both cross-coupled pairs are low-threshold devices. With standard ones the regeneration time constant at
* ss, 1.71 V, -40 C was 109 ps, and an input of 0.5 mV missed the 470 ps retiming deadline. The latch then
* starts earlier in the integration, so the trim's always-on load below was cut to keep its step and reach.
xlatnp latchp latchn intp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ regeneration gm, offset divided by the integration gain
xlatnn latchn latchp intn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ regeneration gm, offset divided by the integration gain
xlatpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the kit's shortest lvt pfet, turns on early at cold
xlatpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the kit's shortest lvt pfet, turns on early at cold

* PRECHARGE
xpreop latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets 10 fF within the 500 ps low phase
xpreon latchn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets 10 fF within the 500 ps low phase
xpreip intp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ clears the integrating node so no decision is remembered
xprein intn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ clears the integrating node so no decision is remembered
xequal latchp clk latchn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shorts the latch nodes so the loser's overshoot is not remembered
xequint intp clk intn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shorts the integrating nodes for the same reason

* OFFSET TRIM
* Binary-weighted PMOS capacitors on the integrating nodes slow one side. A unit's gate is the node, and its
* source and drain go high to select it. It inverts only once the node has fallen a PMOS threshold below vdd,
* late in the integration, so its weight no longer follows the input pair's overdrive. NMOS units that were on
* for the whole integration weighed 2.0 mV at slow and 3.0 mV at fast. The code is turned into sign and
* magnitude: a positive code loads the inn side, a negative code loads the inp side with the complement of its
* low bits plus one extra unit. Every side carries 32 units, so the off state is balanced.
* Each bit's driver is scaled by its weight. With one size for every bit the sources of the upper bits followed
* the node, and code 16 sat 4 mV below code 15. Each node also carries 6 NMOS units that are always on, which
* bring the step down to 1.68 mV at typical with the low-threshold latch.
xsignb signb trim5 vdd vss sampler_buffer
xsign sign signb vdd vss sampler_buffer
xinvert0 trimb0 trim0 vdd vss sampler_buffer
xselectp0 selectp0 trim0 signb vdd vss sampler_select size=1
xselectn0 selectn0 trimb0 sign vdd vss sampler_select size=1
xinvert1 trimb1 trim1 vdd vss sampler_buffer
xselectp1 selectp1 trim1 signb vdd vss sampler_select size=2
xselectn1 selectn1 trimb1 sign vdd vss sampler_select size=2
xinvert2 trimb2 trim2 vdd vss sampler_buffer
xselectp2 selectp2 trim2 signb vdd vss sampler_select size=4
xselectn2 selectn2 trimb2 sign vdd vss sampler_select size=4
xinvert3 trimb3 trim3 vdd vss sampler_buffer
xselectp3 selectp3 trim3 signb vdd vss sampler_select size=8
xselectn3 selectn3 trimb3 sign vdd vss sampler_select size=8
xinvert4 trimb4 trim4 vdd vss sampler_buffer
xselectp4 selectp4 trim4 signb vdd vss sampler_select size=16
xselectn4 selectn4 trimb4 sign vdd vss sampler_select size=16
xcapp0 selectp0 intp selectp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ 1 unit, the smallest kit device
xcapn0 selectn0 intn selectn0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ 1 unit, the smallest kit device
xcapp1 selectp1 intp selectp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2  $ 2 units
xcapn1 selectn1 intn selectn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2  $ 2 units
xcapp2 selectp2 intp selectp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=4 mult=4  $ 4 units
xcapn2 selectn2 intn selectn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=4 mult=4  $ 4 units
xcapp3 selectp3 intp selectp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=8 mult=8  $ 8 units
xcapn3 selectn3 intn selectn3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=8 mult=8  $ 8 units
xcapp4 selectp4 intp selectp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16 mult=16  $ 16 units
xcapn4 selectn4 intn selectn4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=16 mult=16  $ 16 units
xcappx sign intp sign vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ the unit added when negating
xcapnx vss intn vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71  $ dummy, never selected, balances the extra unit
xloadp vss intp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=6 mult=6  $ 6 units always on, bring the step down to 1.7 mV
xloadn vss intn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=6 mult=6  $ 6 units always on, bring the step down to 1.7 mV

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

.subckt sampler_select out a b vdd vss size=1
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={size}  $ holds the unit sources high while the node swings, scaled by the bit's weight
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={size}  $ holds the unit sources high while the node swings, scaled by the bit's weight
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={size}  $ minimum size per unit, holds the unselected sources low
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={size}  $ minimum size per unit, holds the unselected sources low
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
