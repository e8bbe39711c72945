* PHOTODIODE BIAS
* The photodiode's mean current at 500 uApp (322 uA) flows through xrf, which leaves the photodiode 0.85 V of
* reverse bias with vdd_fe at 1.71 V and the pad at 0.68 V (slow, 85 C, 562 ohm). The bare capacitor rang
* with the pd_bias bond wire and the land's 1 nF, a 156 ohm peak at 1.15 GHz at slow, 85 C, so it sits behind
* rdamp, near the loop's surge impedance of about 7 ohm. Both figures come from an AC and DC deck of this
* schematic with a 1 nH bond wire, the 1 nF land and a 322 uA load.
.subckt pd_filter vdd vss out
xrf vdd out vss sky130_fd_pr__res_high_po w=2.85 l=3  $ 497 ohm at tt, 562 ohm at slow
rdamp out hold sky130_fd_pr__res_generic_m1 w=1 l=100  $ about 12 ohm, 100 squares of met1
xcf vss hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=63 mult=63  $ 20 pF, corner near 16 MHz with xrf
.ends pd_filter
