.subckt offset_loop senp senn ctlp ctln fast hold vbn vdd vss

* SENSE FILTER
xrsp senp gatep vss sky130_fd_pr__res_high_po w=0.35 l=9.5  $ 10 kOhm hides the pair's gate capacitance from the LA
xrsn senn gaten vss sky130_fd_pr__res_high_po w=0.35 l=9.5  $ matches xrsp

* INPUT PAIR
xm1 drain1 gaten tail vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2  $ 100 um2 for 0.5 mV sigma
xm2 drain2 gatep tail vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2  $ matches xm1

* TAILS
xmtn tail holdb normal vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hold switch, a few mV at 1 uA
xmsn normal vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled unit, about 1.6 uA for tracking
xmtf tail fast acquire vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast switch
xmth acquire holdb boost vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ hold overrides fast
xmsf boost vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ scaled unit, about 18 uA to acquire

* LOADS
xm3 drain1 drain1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4  $ low Vt leaves the pair 0.15 V at a 1.6 V input, 40 um2 for matching
xm4 drain2 drain2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4  $ matches xm3
xm5 mirror drain1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2  $ half of xm3 lowers the integrator gm
xm6 ctlp drain2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2  $ half of xm4
xm7 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ long for matching
xm8 ctlp mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ matches xm7

* INTEGRATOR
xrz ctlp integ vss sky130_fd_pr__res_high_po w=1.41 l=1  $ 500 Ohm, zero near 8 MHz, where the mirror poles lie
xci integ vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141  $ 40 pF sets the loop corner

* DUMMY SIDE CONTROL
* The dummy sink copies what is left of a fixed 18 uA once the signal sink is taken off, so ctln falls as
* ctlp rises and both sinks sit near 9 uA in the dark. At high light the dummy sink turns off.
xmfb fixed vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled unit, about 4.6 uA
xmfp fixed fixed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ long for matching
xmfo ctln fixed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ copy into the dummy reference
xmdd ctln ctln vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ quarter of the TIA sink, sets ctln
xmdr ctln ctlp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ quarter of the TIA sink, steals the signal sink current

* CONTROL
xmip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum size
xmin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum size
.ends offset_loop
