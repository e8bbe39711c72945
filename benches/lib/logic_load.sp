* RX_LOGIC SUPPLY CURRENT
* The logic is a routed standard-cell block, not a SPICE subcircuit, so the lane draws its supply current from
* this model on the logic's own pins. Its charge per word comes from the routed block's power at the kit's
* typical Liberty: 8.84 mW of clock floor (clock tree and flop clock pins, data quiet, flow bench of 8cb3b78) and
* 16.2 mW more with the data toggling (25.04 mW in all, vectorless, flow bench of 497d81d). The clock floor is
* drawn at both edges of clk_word as an exponential pulse of 0.2 ns, the data activity after each rising edge
* over about 2 ns. The sense buffers are ideal and load the clocks with nothing, because the logic's clock pins
* are already in the lane as wire loads.
.subckt logic_load clk_word vdd vss params: clock_mw=8.84 data_mw=16.2 supply=1.8 rate=125e6
esense_clock clock_drive vss clk_word vss 1
rclock clock_drive clock_slow 1k
cclock clock_slow clock_return 0.2p  $ 0.2 ns
vclock clock_return vss 0
esense_data data_drive vss clk_word vss 1
rdata data_drive data_slow 1k
cdata data_slow data_return 0.7p  $ 0.7 ns, about three time constants of logic depth
vdata data_return vss 0
* Charge per cycle is the power over the supply and the word rate. The clock's charge is split over its two
* edges and the data's is drawn on the rising edge alone. Each pulse follows the current of its shaping
* capacitor, which the integration controls as it does any other branch.
bclock vdd vss i = {clock_mw * 1e-3 / (supply * rate) / (2 * supply) / 0.2p} * abs(i(vclock))
bdata vdd vss i = {data_mw * 1e-3 / (supply * rate) / supply / 0.7p} * max(i(vdata), 0)
.ends logic_load
