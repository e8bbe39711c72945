* DUMMY INPUT'S SOURCE
* The whole matching capacitance returns to the photodiode's land by its own pad and bond wire, because the
* signal's trace and photodiode look like about 1.5 nH ahead of 0.75 pF from the pad and one 1 nH bond carries
* more of that rise than two. The quiet-ground pin is kept and carries nothing.
* Each bottom plate is on the land side, so its parasitic to the substrate loads the return pin and not the
* dummy input. The resistors stand for the trace's skin loss and the photodiode's 20 ohm.
.subckt pd_match in land quiet
xrfront in plate_main sky130_fd_pr__res_generic_po w=4 l=1.61  $ 19.7 ohm at tt, the loss ahead of the trace's capacitance
xcmain plate_main land sky130_fd_pr__cap_mim_m3_1 w=18.65 l=18.65  $ 0.707 pF
xrback plate_main plate_back sky130_fd_pr__res_generic_po w=4 l=3.40  $ 41.6 ohm at tt, the photodiode's share sits further back
xcback plate_back land sky130_fd_pr__cap_mim_m3_1 w=5.68 l=5.68  $ 0.068 pF
cw_main plate_main land 3f  $ poly and met1 over an n-well tied to the land return, estimate
cw_back plate_back land 1f  $ poly and met1 over an n-well tied to the land return, estimate
.ends pd_match
