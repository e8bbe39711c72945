* DUMMY INPUT'S SOURCE
* The dummy input sees the signal input's source capacitance, each part returned where the signal's returns.
* The photodiode's share goes back to the photodiode's land by its own pad and bond wire, and the trace's share
* to the quiet-ground pin bonded beside the trace's return. Neither returns to an on-chip node.
* Each bottom plate is on the return side, so its parasitic to the substrate loads the return pin and not the
* dummy input.
.subckt pd_match in land quiet
xcland in land sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03  $ 0.250 pF at 2 fF/um2 on the kit's (w + 0.15)^2, the photodiode's junction
xcquiet in quiet sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.500 pF, the trace's td/Z0
.ends pd_match
