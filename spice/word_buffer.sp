* WORD BUFFER
* Each word bit and clock leaves the clock path's domain through one of these, placed at the logic's edge on
* the logic's rails. Only the first gate's input crosses between the domains, so the edge current of the wire
* and the logic's input returns on vss_dig. Driven straight from the deserialiser, that current returned
* through the bond wires of both domains and moved vss_ck by 18 mV.
.subckt word_buffer in out vdd vss drive=1
xn1 middle in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, about 1 fF across the domains
xp1 middle in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the n device for an even threshold
xn2 out middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={drive} mult={drive}  $ fan-out of about 4
xp2 out middle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={drive} mult={drive}  $ twice the n device
.ends word_buffer
