* PIN PROTECTION
* Primary diodes alone, for pins that carry no fast signal of their own (the photodiode's bias and the dummy
* input's returns). Each finger is 0.5 x 25 um, so a diode of n fingers has 12.5n um2 and 51n um of perimeter.
* rs_int and well_ohm follow pad_esd: rs_int=0 in operation, and well_ohm is the kit's ESD-diode resistance
* for 408 um of perimeter, scaled here by each diode's own perimeter. The pw2nd diode carries its sidewall as
* area, as in pad_esd, because with a perimeter the kit's model stops the time step in a zap.
.subckt pin_esd pin vdd vss fingers=6 well_ohm=0
xdn vss pin sky130_fd_pr__diode_pw2nd_05v5 area={14.25*fingers} perim=0 rs_int={well_ohm*408/(51*fingers)*14.25*fingers}  $ 12.5 um2 and the 51 um sidewall as 1.75 um2 per finger
xdp pin vdd sky130_fd_pr__diode_pd2nw_05v5 area={12.5*fingers} perim={51*fingers} rs_int={well_ohm*408/(51*fingers)*12.5*fingers}  $ the same fingers as xdn
.ends pin_esd
