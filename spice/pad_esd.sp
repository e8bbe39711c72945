* PAD AND ESD
* rs_int=0 removes the kit's sub-nanoohm series resistance, as its own _esd diodes do. Left in, the
* diode current across it is round-off, and the pad leaked microamps that changed with the solver.
.subckt pad_esd pad core vdd vss
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=44 rs_int=0  $ 20 x 2 um finger, 35 fF at 1.2 V
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=44 rs_int=0  $ 20 x 2 um finger, 28 fF at 0.6 V reverse
xcpad pad vss sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1  $ stands in for the pad metal, 136 fF tops up to 200 fF
rstrap pad core sky130_fd_pr__res_generic_m4 w=4 l=8  $ met4 strap, two squares
.ends pad_esd
