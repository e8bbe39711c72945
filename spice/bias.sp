.subckt bias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd vss

* CONSTANT-GM CORE
xmc1 gate_core gate_core vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit device, 50 uA at tt
xmc2 gate_pmos gate_core source_core vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4  $ four units set the gm ratio
xrc source_core vss vss sky130_fd_pr__res_high_po w=1.41 l=5.45  $ gm of xmc1 tracks 1/R of the loads
xmc3 gate_core gate_pmos vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ long channel holds the ratio over Vds
xmc4 gate_pmos gate_pmos vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ matches xmc3

* START-UP
xms1 gate_pmos start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls the core out of its zero-current state
xms2 start gate_core vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ outruns xms3 once the core runs
xms3 start gate_reference vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few uA from iref

* CORE OUTPUTS
xmo1 vbn_tia gate_pmos vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ copy of the core current
xmo2 vbn_tia vbn_tia vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit reference device
xmo3 vbn_la gate_pmos vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ copy of the core current
xmo4 vbn_la vbn_la vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit reference device

* REFERENCE MIRRORS
xmr1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit device takes the bench current
xmr2 gate_reference iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit copy
xmr3 gate_reference gate_reference vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ same as the core PMOS
xmr4 vbn_loop gate_reference vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ copy of iref
xmr5 vbn_loop vbn_loop vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit reference device
xmr6 vbn_pi gate_reference vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ copy of iref
xmr7 vbn_pi vbn_pi vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit reference device
xmr8 vbn_ck gate_reference vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ copy of iref
xmr9 vbn_ck vbn_ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit reference device

* COMMON-MODE REPLICA
xmv1 vcm vbn_la vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one unit, 1/16 of the last stage tail
xrv1 vdd vcm_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.95  $ eight last-stage loads in series
xrv2 vcm_1 vcm_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.95  $ same
xrv3 vcm_2 vcm_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.95  $ same
xrv4 vcm_3 vcm_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.95  $ same
xrv5 vcm_4 vcm_5 vss sky130_fd_pr__res_high_po w=2.85 l=0.95  $ same
xrv6 vcm_5 vcm_6 vss sky130_fd_pr__res_high_po w=2.85 l=0.95  $ same
xrv7 vcm_6 vcm_7 vss sky130_fd_pr__res_high_po w=2.85 l=0.95  $ same
xrv8 vcm_7 vcm vss sky130_fd_pr__res_high_po w=2.85 l=0.95  $ same
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF holds vcm against kickback
.ends bias
