* PAD AND ESD
* rs_int=0 removes the kit's sub-nanoohm series resistance, as its own _esd diodes do. Left in, the
* diode current across it is round-off, and the pad leaked microamps that changed with the solver.
* The whole 200 fF of the pad goes into the two primary diodes. Each carries a full zap in two of the four
* discharge cases, so both get the same perimeter, drawn as narrow fingers because a diode's current at ESD
* levels flows along its perimeter while its capacitance is mostly area.
* xdn's sidewall is carried as area. With a perimeter the kit's model stops the time step where the diode passes
* 0.1 V forward (half the sidewall's 0.2 V built-in potential), which a node drifting in a zap does.
* well_ohm is the series resistance each diode holds at ESD currents, which the kit's model leaves out. It stays 0
* in operation, and the ESD bench passes its estimate. The kit scales rs_int down by the area.
.subckt pad_esd pad core vdd vss well_ohm=0
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=114 perim=0 rs_int={well_ohm*114}  $ 8 fingers of 0.5 x 25 um, 100 um2 and the 408 um sidewall as 14 um2, 117 fF at the pad's 0.65 V
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=408 rs_int={well_ohm*100}  $ 8 fingers of 0.5 x 25 um, 83 fF at 1.15 V reverse
rstrap pad core sky130_fd_pr__res_generic_m4 w=4 l=8  $ met4 strap, two squares
.ends pad_esd
