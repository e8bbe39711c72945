* GROUND TIE
* The n-well of xrise and the substrate under xfall are both tapped to b. At 50 mV between the grounds the tie
* draws 3.6 nA at slow (ESD bench, schematic), so the logic's switching current stays on its own bond wire.
* well_ohm has the meaning it has in pad_esd, the series resistance at ESD currents of a diode of 408 um of
* perimeter, scaled here by each diode's perimeter. It stays 0 in operation. xfall carries its sidewall as
* area, as the pw2nd diodes of pad_esd do.
.subckt ground_tie a b well_ohm=0
xrise a b sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=1632 rs_int={well_ohm*408/1632*400}  $ p+ on a, 32 fingers of 0.5 x 25 um, 0.28 ohm at ESD currents
xfall b a sky130_fd_pr__diode_pw2nd_05v5 area=456 perim=0 rs_int={well_ohm*408/1632*456}  $ n+ on a, 32 fingers of 0.5 x 25 um, the 1632 um sidewall as 56 um2
.ends ground_tie
