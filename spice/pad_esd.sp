* PAD AND ESD
* rs_int=0 removes the kit's sub-nanoohm series resistance, as its own _esd diodes do. Left in, the
* diode current across it is round-off, and the pad leaked microamps that changed with the solver.
* The top-up capacitor is the gate of a native thick-oxide device, not a MIM. A MIM follows the capacitance
* corner together with the diodes and left the pad at 172 to 229 fF. The gate follows the process corner, and a
* native device is well inverted at the pad's 0.65 V, so its value hardly moves with bias or temperature.
.subckt pad_esd pad core vdd vss
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=44 rs_int=0  $ 20 x 2 um finger, 35 fF at 1.2 V
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=44 rs_int=0  $ 20 x 2 um finger, 28 fF at 0.6 V reverse
xcpad vss pad vss vss sky130_fd_pr__nfet_03v3_nvt w=5.3 l=0.8 m=10 mult=10 ad=1.54 as=1.54 pd=11.2 ps=11.2  $ 42 um2 of native gate, 133 fF tops up to 200 fF
rstrap pad core sky130_fd_pr__res_generic_m4 w=4 l=8  $ met4 strap, two squares
.ends pad_esd
