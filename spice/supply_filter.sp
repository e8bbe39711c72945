* TIA SUPPLY FILTER
* The signal and dummy inputs see different source impedances above 1 GHz, so ripple that reaches the TIA's
* loads, booster resistors and sink mirror leaves it as a differential signal. A series resistor with a local
* capacitor attenuates the ripple about six times at 2 GHz before it reaches them.
.subckt supply_filter vdd vss filtered
rfilter vdd filtered sky130_fd_pr__res_generic_m1 w=4 l=160  $ 5 ohm, 20 mV at the TIA's 4 mA, 1 mA/um of met1
xcfilter vss filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=315 mult=315  $ 100 pF, 320 MHz corner with the resistor
.ends supply_filter
