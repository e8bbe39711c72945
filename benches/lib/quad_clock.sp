.subckt quad_clock ip in qp qn params: vcm=1.3 vpp=0.6 freq=1g source=50

* I PHASE
vip ipsource 0 sin({vcm} {vpp/4} {freq} 0 0 0)
vin insource 0 sin({vcm} {-vpp/4} {freq} 0 0 0)
rip ipsource ip {source}
rin insource in {source}

* Q PHASE
vqp qpsource 0 sin({vcm} {vpp/4} {freq} 0 0 -90)
vqn qnsource 0 sin({vcm} {-vpp/4} {freq} 0 0 -90)
rqp qpsource qp {source}
rqn qnsource qn {source}
.ends quad_clock

.subckt clock_load ck ckb vdd vss

* SAMPLERS
* Each phase clocks one sampler. Its input is held 50 mV apart at the LA output level, so it decides
* every cycle. The levels come through the LA's and the bias block's source resistance, because with ideal
* sources the phase table at slow stopped on a time step too small at a code step.
vheldp vdd heldp_source 0.075
rheldp heldp_source heldp 200
cw_heldp heldp vss 20f  $ 200 um met2, LA to four samplers and the loop
vheldn vdd heldn_source 0.125
rheldn heldn_source heldn 200
cw_heldn heldn vss 20f  $ 200 um met2, LA to four samplers and the loop
vheldcm vdd heldcm_source 0.1
rheldcm heldcm_source heldcm 2k
cw_heldcm heldcm vss 10f  $ 100 um met2 from the bias block
xsampler_ck heldp heldn ck vss heldcm vss vss vss vss vss vss sampler_ck sampler_ckb vdd vss sampler
xsampler_ckb heldp heldn ckb vss heldcm vss vss vss vss vss vss sampler_ckbq sampler_ckbqb vdd vss sampler

* DESERIALISER
* ngspice applies no m to a subcircuit, and nineteen flop instances doubled the CPU time of a clock bench. One
* flop of each group is simulated, and a current-controlled source draws the clock current of the others,
* which hold the same state.
vsense_ck ck flop_ck_clock 0
xflop_ck vss flop_ck_clock flop_ck vdd vss dff
fflops_ck ck vss vsense_ck 18  $ 19 flops on ck_i
cw_ck ck vss 30f  $ 150 um met2 in the slice and 150 um in the deserialiser
xflop_ckb vss ckb flop_ckb vdd vss dff  $ the one word flop on ck_ib
vsense_ckb ckb sync_ckb_clock 0
xsync_ckb vss sync_ckb_clock sync_ckb vdd vss dff_sync
fflops_ckb ckb vss vsense_ckb 1  $ 2 reset synchroniser flops on ck_ib
xbalance_n vss ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=20 mult=20  $ the deserialiser's balance dummies
xbalance_p vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=20 mult=20  $ the deserialiser's balance dummies
xbalance_fine_n vss ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the deserialiser's half-size dummy
xbalance_fine_p vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ the deserialiser's half-size dummy
cw_ckb ckb vss 20f  $ 150 um met2 in the slice and 50 um in the deserialiser
.ends clock_load
