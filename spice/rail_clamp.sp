* RAIL CLAMP
* An RC-triggered clamp. A fast rise of vdd holds sense low behind the 1 us time constant, so the inverter
* drives the clamp's gate to the rising rail and the clamp carries the zap. In operation sense sits at vdd and
* the gate is held at vss. The time constant is long against the 150 ns decay of a human-body-model pulse and
* short against any supply ramp of the lane.
.subckt rail_clamp vdd vss
xrt vdd sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=88  $ 500 kohm, 250 squares of 2 kohm/sq
xct sense vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, 1 us with xrt
xip gate sense vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=36 mult=36  $ 360 um charges the 13 pF clamp gate in about 1 ns at 2 V
xin gate sense vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2  $ 20 um holds the gate at vss against the drain overlap's ripple
xclamp vdd gate vss vss sky130_fd_pr__nfet_01v8_esd w=20 l=0.18 nf=2 ad=20 as=20 pd=42 ps=42 m=150 mult=150  $ 6000 um, 1.33 A at about 2 V at slow, ballasted 1 um drains
.ends rail_clamp
