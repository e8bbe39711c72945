* DUMMY INPUT'S SOURCE
* The dummy input sees the signal input's source capacitance, each part returned where the signal's returns.
* The photodiode's share goes back to the photodiode's land by its own pad and bond wire, and the trace's share
* to the quiet-ground pin bonded beside the trace's return. Neither returns to an on-chip node.
.subckt pd_match in land quiet
xcland land in sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 0.25 pF, the photodiode's junction
xcquiet quiet in sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  $ 0.5 pF, the trace's td/Z0
.ends pd_match
