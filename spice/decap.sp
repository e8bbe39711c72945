* RAIL DECOUPLING
* Thin-oxide gate capacitance in units of 10 x 4 um (317 fF at 1.8 V). The rail sees two 1 nH bond wires, so
* a bare capacitor would ring with them near 150 MHz with a Q of about 10, inside the band of clk_word and
* clk_div. Two thirds of the capacitance is therefore placed behind a metal resistor close to the wires' surge
* impedance, which holds the rail impedance below about 4 ohm at the resonance, while the bare third keeps it
* below 0.8 ohm at 1 and 2 GHz.
.subckt decap vdd vss bare=630 damped=1260
xbare vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={bare} mult={bare}  $ 200 pF, low series resistance for the clock edges
xdamped vss hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={damped} mult={damped}  $ 400 pF, twice the bare section
rdamp vdd hold sky130_fd_pr__res_generic_m1 w=2 l=32  $ 2 ohm, 16 squares of met1, near sqrt(2 nH / 600 pF)
.ends decap
