supply bench, input-referred current per volt on every supply and ground pin of the slice
.param start=6n stop=46n window=40n
.csparam start={start}
.csparam stop={stop}
* tools/supply.py adds the models, the blocks, the node sets and the analyses.

* PINS
* Every supply and ground pin reaches its own source through a bond wire of 1 nH and 0.1 ohm, as the photodiode
* does. The .ac drives one source at a time against the bench ground.
vvdd_fe board_vdd_fe 0 dc {vdd} ac 0
lbond_vdd_fe board_vdd_fe bond_vdd_fe 1n
rbond_vdd_fe bond_vdd_fe vdd_fe 0.1
vvss_fe board_vss_fe 0 dc 0 ac 0
lbond_vss_fe board_vss_fe bond_vss_fe 1n
rbond_vss_fe bond_vss_fe vss_fe 0.1

vvdd_ck board_vdd_ck tone_vdd_ck dc {vdd} ac 0
etone_vdd_ck tone_vdd_ck 0 tones_vdd_ck 0 1
lbond_vdd_ck board_vdd_ck bond_vdd_ck 1n
rbond_vdd_ck bond_vdd_ck vdd_ck 0.1
vvss_ck board_vss_ck tone_vss_ck dc 0 ac 0
etone_vss_ck tone_vss_ck 0 tones_vss_ck 0 1
lbond_vss_ck board_vss_ck bond_vss_ck 1n
rbond_vss_ck bond_vss_ck vss_ck 0.1

vvdd_dig board_vdd_dig 0 dc {vdd} ac 0
lbond_vdd_dig board_vdd_dig bond_vdd_dig 1n
rbond_vdd_dig bond_vdd_dig vdd_dig 0.1
vvss_dig board_vss_dig 0 dc 0 ac 0
lbond_vss_dig board_vss_dig bond_vss_dig 1n
rbond_vss_dig bond_vss_dig vss_dig 0.1

* PACKAGE GROUND
* The trace's return, the land's decoupling and the quiet-ground bond meet at the package ground, which is
* driven as one case. The land is held by the pd_bias bond.
vpackage package 0 dc 0 ac 0
lbond_quiet package bond_quiet 1n
rbond_quiet bond_quiet quiet_ground 0.1
lbond_bias land bond_bias 1n
rbond_bias bond_bias pd_bias 0.1
lbond_dummy land bond_dummy 1n
rbond_dummy bond_dummy dummy_return 0.1

* TONES WITH THE SAMPLERS CLOCKED
* The .ac sees the clock buffers at their self-biased trip point, so the transient adds the path through
* running samplers: four tones of 5 mV on vdd_ck and four others on vss_ck, together. Each tone holds whole
* periods of the 40 ns window, as do the 125 MHz word clock and its harmonics. No tone lies on a multiple of
* 125 MHz, and no two tones differ or add up to a multiple of 500 MHz, so the clocks' mixing products of one tone
* miss every other. The tones ramp over 2 ns and settle 2 ns before the window.
* The eight tones together peak at 40 mV, as four of 10 mV did. Eight of 10 mV read 6 to 8 % low from
* compression (slow, 85 C).
venvelope envelope 0 pwl(0 0 {start-4n} 0 {start-2n} 1)
btones_vdd_ck tones_vdd_ck 0 v = 5m*v(envelope)*(sin(2*pi*{8/window}*time) + sin(2*pi*{23/window}*time)
+ + sin(2*pi*{47/window}*time) + sin(2*pi*{78/window}*time))
btones_vss_ck tones_vss_ck 0 v = 5m*v(envelope)*(sin(2*pi*{9/window}*time) + sin(2*pi*{24/window}*time)
+ + sin(2*pi*{46/window}*time) + sin(2*pi*{79/window}*time))

* PHOTODIODE
* 12.9 uA is the mean of 20 uApp at a 9 dB extinction ratio.
ipd land iph dc 12.9u ac 0
xchannel iph pad land package channel
iref board_vdd_fe iref 50u

* CLOCKS
* Quadrature clocks of 0.6 Vpp through 50 ohm, as in the lane, with I leading Q.
vclock_ip clock_ip 0 sin(1.3 0.15 1g 0 0 90)
vclock_in clock_in 0 sin(1.3 -0.15 1g 0 0 90)
vclock_qp clock_qp 0 sin(1.3 0.15 1g 0 0 0)
vclock_qn clock_qn 0 sin(1.3 -0.15 1g 0 0 0)
rclock_ip clock_ip ckip 50
rclock_in clock_in ckin 50
rclock_qp clock_qp ckqp 50
rclock_qn clock_qn ckqn 50

* LOGIC OUTPUTS
* The codes, trims and loop controls come from rx_logic, so each is tied to the logic's own rail through 1 kohm.
* Code 8 weights I and Q equally. Opposite full trims on the two phases make every sampler decide the same way
* each cycle and send the deserialiser an alternating stream.
rth15 th15 vss_dig 1k
rth14 th14 vss_dig 1k
rth13 th13 vss_dig 1k
rth12 th12 vss_dig 1k
rth11 th11 vss_dig 1k
rth10 th10 vss_dig 1k
rth9 th9 vss_dig 1k
rth8 th8 vss_dig 1k
rth7 th7 vdd_dig 1k
rth6 th6 vdd_dig 1k
rth5 th5 vdd_dig 1k
rth4 th4 vdd_dig 1k
rth3 th3 vdd_dig 1k
rth2 th2 vdd_dig 1k
rth1 th1 vdd_dig 1k
rth0 th0 vdd_dig 1k
rsi si vdd_dig 1k
rsq sq vdd_dig 1k
rtrim_plus trim_plus vdd_dig 1k
rtrim_minus trim_minus vss_dig 1k
rcal cal vss_dig 1k
rfast fast vss_dig 1k
rhold hold vss_dig 1k
* Reset is held through the .ac and released early in the transient.
vreset reset_drive vss_dig dc 0 pwl(0 0 0.5n 0 0.55n {vdd})
rreset reset_drive rstb 1k

* SLICE
xrx pad ckip ckin ckqp ckqn iref th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq
+ trim_minus trim_plus trim_plus trim_plus trim_plus trim_plus
+ trim_plus trim_minus trim_minus trim_minus trim_minus trim_minus
+ trim_minus trim_plus trim_plus trim_plus trim_plus trim_plus
+ trim_plus trim_minus trim_minus trim_minus trim_minus trim_minus
+ cal fast hold rstb rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rxe7 rxe6 rxe5 rxe4 rxe3 rxe2 rxe1 rxe0 clk_div clk_word
+ vdd_fe vss_fe vdd_ck vss_ck pd_bias dummy_return quiet_ground vdd_dig vss_dig rx_slice

* LOGIC INPUTS
cw_clk_div clk_div vss_dig 20f  $ rx_logic's clock input and 200 um of met2
cw_clk_word clk_word vss_dig 20f  $ same
cw_rxd7 rxd7 vss_dig 5f  $ one logic input and 30 um of met2
cw_rxd6 rxd6 vss_dig 5f  $ same
cw_rxd5 rxd5 vss_dig 5f  $ same
cw_rxd4 rxd4 vss_dig 5f  $ same
cw_rxd3 rxd3 vss_dig 5f  $ same
cw_rxd2 rxd2 vss_dig 5f  $ same
cw_rxd1 rxd1 vss_dig 5f  $ same
cw_rxd0 rxd0 vss_dig 5f  $ same
cw_rxe7 rxe7 vss_dig 5f  $ same
cw_rxe6 rxe6 vss_dig 5f  $ same
cw_rxe5 rxe5 vss_dig 5f  $ same
cw_rxe4 rxe4 vss_dig 5f  $ same
cw_rxe3 rxe3 vss_dig 5f  $ same
cw_rxe2 rxe2 vss_dig 5f  $ same
cw_rxe1 rxe1 vss_dig 5f  $ same
cw_rxe0 rxe0 vss_dig 5f  $ same

.end
