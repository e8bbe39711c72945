* GROUND TIE
.subckt ground_tie a b
xab b a sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20 rs_int=0
xba a b sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20 rs_int=0
.ends ground_tie
