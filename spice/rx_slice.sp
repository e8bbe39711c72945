.subckt rx_slice pad ckip ckin ckqp ckqn iref th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 cal fast hold rstb rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rxe7 rxe6 rxe5 rxe4 rxe3 rxe2 rxe1 rxe0 clk_div clk_word vdd_fe vss_fe vdd_ck vss_ck pd_bias dummy_return quiet_ground vdd_dig vss_dig

* FRONT END
xpad pad core vdd_fe vss_fe pad_esd
xpadd dummy_pad dummy vdd_fe vss_fe pad_esd  $ the same protection on the dummy input keeps supply coupling common
xmatch dummy_pad dummy_return quiet_ground pd_match
xpdbias vdd_fe vss_fe pd_bias pd_filter
xbias_esd pd_bias vdd_fe vss_fe pin_esd fingers=12  $ 0.74 ohm at ESD currents keeps the filter's gate under 4 V at slow
xreturn_esd dummy_return vdd_fe vss_fe pin_esd fingers=6  $ six fingers as the pad's primaries, which carry the same 1.33 A
xquiet_esd quiet_ground vdd_fe vss_fe pin_esd fingers=6  $ six fingers as the pad's primaries, which carry the same 1.33 A
xfilter vdd_fe vss_fe vdd_tia supply_filter
xtia core dummy tiap tian ctlp ctln vbn_tia vdd_tia vss_fe tia
xla tiap tian laoutp laoutn vbn_la vdd_fe vss_fe la
xloop laoutp laoutn ctlp ctln fast hold vbn_loop vdd_fe vss_fe offset_loop
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd_fe vss_fe bias

* CLOCK PATH
xpid ckip ckin ckqp ckqn th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq pidp pidn vbn_pi vdd_ck vss_ck pi
xpie ckqp ckqn ckin ckip th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq piep pien vbn_pi vdd_ck vss_ck pi  $ I takes Q, Q takes -I: code + 16
xckd pidp pidn ck_i ck_ib vbn_ck vdd_ck vss_ck clkbuf
xcke piep pien ck_q ck_qb vbn_ck vdd_ck vss_ck clkbuf

* SAMPLERS
xsd0 laoutp laoutn ck_i cal vcm trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 d0 d0b vdd_ck vss_ck sampler
xsd1 laoutp laoutn ck_ib cal vcm trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 d1 d1b vdd_ck vss_ck sampler
xse0 laoutp laoutn ck_q cal vcm trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 e0 e0b vdd_ck vss_ck sampler
xse1 laoutp laoutn ck_qb cal vcm trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 e1 e1b vdd_ck vss_ck sampler

* DESERIALISER
xdes d0 d1 e0 e1 ck_i ck_ib ck_q ck_qb rstb rxd7_ck rxd6_ck rxd5_ck rxd4_ck rxd3_ck rxd2_ck rxd1_ck rxd0_ck rxe7_ck rxe6_ck rxe5_ck rxe4_ck rxe3_ck rxe2_ck rxe1_ck rxe0_ck clk_div_ck clk_word_ck vdd_ck vss_ck deser

* WORD BUFFERS
* The words and clocks cross into the logic's domain here, so their edge currents return on vss_dig.
xbuf_rxd7 rxd7_ck rxd7 vdd_dig vss_dig word_buffer drive=1
xbuf_rxd6 rxd6_ck rxd6 vdd_dig vss_dig word_buffer drive=1
xbuf_rxd5 rxd5_ck rxd5 vdd_dig vss_dig word_buffer drive=1
xbuf_rxd4 rxd4_ck rxd4 vdd_dig vss_dig word_buffer drive=1
xbuf_rxd3 rxd3_ck rxd3 vdd_dig vss_dig word_buffer drive=1
xbuf_rxd2 rxd2_ck rxd2 vdd_dig vss_dig word_buffer drive=1
xbuf_rxd1 rxd1_ck rxd1 vdd_dig vss_dig word_buffer drive=1
xbuf_rxd0 rxd0_ck rxd0 vdd_dig vss_dig word_buffer drive=1
xbuf_rxe7 rxe7_ck rxe7 vdd_dig vss_dig word_buffer drive=1
xbuf_rxe6 rxe6_ck rxe6 vdd_dig vss_dig word_buffer drive=1
xbuf_rxe5 rxe5_ck rxe5 vdd_dig vss_dig word_buffer drive=1
xbuf_rxe4 rxe4_ck rxe4 vdd_dig vss_dig word_buffer drive=1
xbuf_rxe3 rxe3_ck rxe3 vdd_dig vss_dig word_buffer drive=1
xbuf_rxe2 rxe2_ck rxe2 vdd_dig vss_dig word_buffer drive=1
xbuf_rxe1 rxe1_ck rxe1 vdd_dig vss_dig word_buffer drive=1
xbuf_rxe0 rxe0_ck rxe0 vdd_dig vss_dig word_buffer drive=1
xbuf_clk_div clk_div_ck clk_div vdd_dig vss_dig word_buffer drive=4  $ four times the drive for the logic's clock pins, the same fan-out and delay as the bits
xbuf_clk_word clk_word_ck clk_word vdd_dig vss_dig word_buffer drive=4

* SUPPLY
* The front end and the clock path have their own pins, so the clock edges' current stays off the TIA's rail.
xdecap_fe vdd_fe vss_fe decap bare=630 damped=1260  $ 600 pF
xdecap_ck vdd_ck vss_ck decap bare=630 damped=1260  $ 600 pF
xclamp_fe vdd_fe vss_fe rail_clamp
xclamp_ck vdd_ck vss_ck rail_clamp
xdecap_dig vdd_dig vss_dig decap bare=1890 damped=3780  $ 1.8 nF beside rx_logic, for its 14 mA drawn at the word clock's edges
xclamp_dig vdd_dig vss_dig rail_clamp
* The logic's ground meets the clock path's through diodes only, so its switching current returns by its own
* bond wire while a zap between the two grounds still has a path.
xtie_dig vss_dig vss_ck ground_tie
* The buffers' inputs still cross between the domains, and their edge current needs a local return. 3 pF of MIM
* gives it one, while more brings the logic's own ground bounce in (10 pF moved vss_ck by 8 mV, 3 pF by 4.9 mV).
* Bare, it rang with the two domains' bond wires near 2.7 GHz, so it sits behind about their surge impedance.
xcross vss_ck cross sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7  $ 3 pF
xrcross cross vss_dig sky130_fd_pr__res_generic_po w=4 l=1.23  $ about 15 ohm, sqrt(0.75 nH / 4 pF)
* The grounds meet at one strap, so signal and kickback currents that cross between the domains return on
* chip. Left to the bond wires, they moved vss_fe by 38 mV against the photodiode's ground.
rground vss_fe vss_ck sky130_fd_pr__res_generic_m3 w=10 l=40  $ 0.19 ohm, 4 squares of met3

* WIRE LOADS
* The TIA is simulated from its extracted layout, so its nets carry only the routes from its edge to the
* pad, the LA and the loop. The other estimates stay until those blocks are drawn.
cw_core core vss_fe 2f  $ 20 um met3, pad to the TIA edge
cw_dummy dummy vss_fe 2f  $ 20 um met3, dummy protection to the TIA edge
cw_pd_bias pd_bias vss_fe 10f  $ 100 um met3, pin to the filter
cw_dummy_return dummy_return vss_fe 10f  $ 100 um met3, pin to pd_match
cw_quiet_ground quiet_ground vss_fe 10f  $ 100 um met3, pin to pd_match
cw_tiap tiap vss_fe 2f  $ 20 um met2, TIA edge to the LA
cw_tian tian vss_fe 2f  $ 20 um met2, TIA edge to the LA
cw_laoutp laoutp vss_fe 20f  $ 200 um met2 to four samplers and the loop
cw_laoutn laoutn vss_fe 20f  $ 200 um met2 to four samplers and the loop
cw_ctlp ctlp vss_fe 4f  $ 40 um met2, loop to the TIA edge
cw_ctln ctln vss_fe 4f  $ 40 um met2, loop to the TIA edge
cw_vcm vcm vss_fe 10f  $ 100 um met2 to four samplers
cw_vbn_tia vbn_tia vss_fe 10f  $ 100 um met2, bias to the TIA
cw_vbn_la vbn_la vss_fe 15f  $ 150 um met2 along six LA stages
cw_vbn_loop vbn_loop vss_fe 10f  $ 100 um met2
cw_vbn_pi vbn_pi vss_ck 20f  $ 200 um met2 to both interpolators
cw_vbn_ck vbn_ck vss_ck 20f  $ 200 um met2 to both clock buffers
cw_iref iref vss_fe 20f  $ 200 um met3 from the pin
cw_ckip ckip vss_ck 20f  $ 200 um met3 from the pin to both interpolators
cw_ckin ckin vss_ck 20f  $ 200 um met3
cw_ckqp ckqp vss_ck 20f  $ 200 um met3
cw_ckqn ckqn vss_ck 20f  $ 200 um met3
cw_pidp pidp vss_ck 3f  $ 30 um met2
cw_pidn pidn vss_ck 3f  $ 30 um met2
cw_piep piep vss_ck 3f  $ 30 um met2
cw_pien pien vss_ck 3f  $ 30 um met2
cw_ck_i ck_i vss_ck 15f  $ 150 um met2 to sampler and deserialiser
cw_ck_ib ck_ib vss_ck 15f  $ 150 um met2
cw_ck_q ck_q vss_ck 15f  $ 150 um met2
cw_ck_qb ck_qb vss_ck 15f  $ 150 um met2
cw_d0 d0 vss_ck 5f  $ 50 um met2
cw_d1 d1 vss_ck 5f  $ 50 um met2
cw_e0 e0 vss_ck 5f  $ 50 um met2
cw_e1 e1 vss_ck 5f  $ 50 um met2
cw_rxd7_ck rxd7_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxd6_ck rxd6_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxd5_ck rxd5_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxd4_ck rxd4_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxd3_ck rxd3_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxd2_ck rxd2_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxd1_ck rxd1_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxd0_ck rxd0_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxe7_ck rxe7_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxe6_ck rxe6_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxe5_ck rxe5_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxe4_ck rxe4_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxe3_ck rxe3_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxe2_ck rxe2_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxe1_ck rxe1_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_rxe0_ck rxe0_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_clk_div_ck clk_div_ck vss_ck 1f  $ 10 um met2 to the word buffer
cw_clk_word_ck clk_word_ck vss_ck 1f  $ 10 um met2 to the word buffer
.ends
