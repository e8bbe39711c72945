* PAD AND ESD
* rs_int=0 removes the kit's sub-nanoohm series resistance, as its own _esd diodes do. Left in, the
* diode current across it is round-off, and the pad leaked microamps that changed with the solver.
* The primary diodes carry the zap. Each carries a full zap in two of the four discharge cases, so both get the
* same perimeter, drawn as narrow fingers because a diode's current at ESD levels flows along its perimeter
* while its capacitance is mostly area.
* The series resistor and the small secondary diodes keep the primaries' clamp voltage off the TIA's gates.
* The secondaries only carry what the resistor lets through, and every femtofarad at core costs bandwidth.
* Each pw2nd diode's sidewall is carried as area. With a perimeter the kit's model stops the time step where the
* diode passes 0.1 V forward (half the sidewall's 0.2 V built-in potential), which a node drifting in a zap does.
* well_ohm is the series resistance at ESD currents of a diode of 408 um of perimeter (8 fingers of 0.5 x 25 um),
* which the kit's model leaves out. Every diode here scales it by its own perimeter. It stays 0 in operation,
* and the ESD bench passes the kit's figure. The kit divides rs_int by the area, hence the products below.
.subckt pad_esd pad core vdd vss well_ohm=0

* PRIMARY
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=85.5 perim=0 rs_int={well_ohm*408/306*85.5}  $ 6 fingers of 0.5 x 25 um, 75 um2 and the 306 um sidewall as 10.5 um2, 1.48 ohm at ESD currents
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=75 perim=306 rs_int={well_ohm*408/306*75}  $ 6 fingers of 0.5 x 25 um, the same perimeter as xdn

* SERIES
xseries pad core sky130_fd_pr__res_generic_po w=32 l=6.6  $ 10 ohm at tt, 32 um wide for the zap's 182 mA peak at fast (ESD bench), 5.7 mA per um
cw_series_pad pad vss 13f  $ half of the resistor's 211 um2 and 77 um edge of poly over field
cw_series_core core vss 13f  $ the other half

* SECONDARY
xdn2 vss core sky130_fd_pr__diode_pw2nd_05v5 area=11.4 perim=0 rs_int={well_ohm*408/41*11.4}  $ one finger of 0.5 x 20 um, 10 um2 and the 41 um sidewall as 1.4 um2
xdp2 core vdd sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=41 rs_int={well_ohm*408/41*10}  $ one finger of 0.5 x 20 um, 11 ohm at ESD currents
.ends pad_esd
