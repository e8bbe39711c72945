.subckt dff d ck q vdd vss

* INPUT STAGE
* The clock device sits at the vdd end of the stack, so its drain stays charged while ck is low and a late
* falling d still lifts first before the next stage evaluates.
xin_clock first_top ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closes the stage while ck is high, setup under 40 ps at slow
xin_p first d first_top vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide, sets the setup time for a falling d
xin_n first d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single device, faster than the pmos stack

* PRECHARGED STAGE
xpre_p second ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge within half a cycle, minimum size
xeval_n second first second_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges second inside 40 ps at slow
xeval_clock second_foot ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the data device in the stack

* OUTPUT STAGE
xout_p third second vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets the falling clock to q
xout_clock third ck third_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small clock load, rising q is the shorter path
xout_n third_foot second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with the clock device
xkeep third q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds third high while ck is low, minimum size
xq_n q third vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 25 fF of wire and flop inside 200 ps
xq_p q third vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about twice the nfet for equal edges
.ends dff
