* DUMMY INPUT'S SOURCE
* The photodiode's share returns to the land by its own pad and bond wire, and the trace's share returns to the
* quiet-ground pin, which is bonded beside the trace's return. Every bottom plate is on its return pin, so its
* parasitic to the substrate loads that pin and not the dummy input.
* The sizes come from a fit of the package ground's input current over slow 85 C, tt 27 C and fast -40 C
* (Design notes, Matching the package ground at high frequency). It wants the trace's share 10 % above the
* trace's 0.5 pF and behind more than the trace's own loss.
.subckt pd_match in land quiet

* PHOTODIODE'S SHARE
xrdiode in plate_diode sky130_fd_pr__res_generic_po w=4 l=1.64  $ 20 ohm at tt, the photodiode's series resistance
xcdiode plate_diode land sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31  $ 0.2625 pF, the junction's 0.25 pF plus 5 %
cw_diode plate_diode land 2f  $ poly and met1 over an n-well tied to the land return, estimate

* TRACE'S SHARE
xrfront in plate_front sky130_fd_pr__res_generic_po w=4 l=3.76  $ 46.0 ohm at tt, fitted loss ahead of the trace's capacitance
xcfront plate_front quiet sky130_fd_pr__cap_mim_m3_1 w=15.55 l=15.55  $ 0.493 pF
xrback plate_front plate_back sky130_fd_pr__res_generic_po w=4 l=0.93  $ 11.4 ohm at tt, the far end's delay
xcback plate_back quiet sky130_fd_pr__cap_mim_m3_1 w=5.17 l=5.17  $ 0.057 pF
cw_front plate_front quiet 3f  $ poly and met1 over an n-well tied to the quiet return, estimate
cw_back plate_back quiet 1f  $ poly and met1 over an n-well tied to the quiet return, estimate
.ends pd_match
