.subckt rx_slice pad ckip ckin ckqp ckqn iref th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 cal fast hold rstb rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rxe7 rxe6 rxe5 rxe4 rxe3 rxe2 rxe1 rxe0 clk_div clk_word vdd vss

* FRONT END
xpad pad core vdd vss pad_esd
xtia core tiap tian ctlp ctln vbn_tia vdd vss tia
xla tiap tian laoutp laoutn vbn_la vdd vss la
xloop laoutp laoutn ctlp ctln fast hold vbn_loop vdd vss offset_loop
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd vss bias

* CLOCK PATH
xpid ckip ckin ckqp ckqn th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq pidp pidn vbn_pi vdd vss pi
xpie ckqp ckqn ckin ckip th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq piep pien vbn_pi vdd vss pi  $ I takes Q, Q takes -I: code + 16
xckd pidp pidn ck_i ck_ib vbn_ck vdd vss clkbuf
xcke piep pien ck_q ck_qb vbn_ck vdd vss clkbuf

* SAMPLERS
xsd0 laoutp laoutn ck_i cal vcm trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 d0 d0b vdd vss sampler
xsd1 laoutp laoutn ck_ib cal vcm trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 d1 d1b vdd vss sampler
xse0 laoutp laoutn ck_q cal vcm trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 e0 e0b vdd vss sampler
xse1 laoutp laoutn ck_qb cal vcm trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 e1 e1b vdd vss sampler

* DESERIALISER
xdes d0 d1 e0 e1 ck_i ck_ib ck_q ck_qb rstb rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rxe7 rxe6 rxe5 rxe4 rxe3 rxe2 rxe1 rxe0 clk_div clk_word vdd vss deser

* WIRE LOADS
* The TIA is simulated from its extracted layout, so its nets carry only the routes from its edge to the
* pad, the LA and the loop. The other estimates stay until those blocks are drawn.
cw_core core vss 2f  $ 20 um met3, pad to the TIA edge
cw_tiap tiap vss 2f  $ 20 um met2, TIA edge to the LA
cw_tian tian vss 2f  $ 20 um met2, TIA edge to the LA
cw_laoutp laoutp vss 20f  $ 200 um met2 to four samplers and the loop
cw_laoutn laoutn vss 20f  $ 200 um met2 to four samplers and the loop
cw_ctlp ctlp vss 4f  $ 40 um met2, loop to the TIA edge
cw_ctln ctln vss 4f  $ 40 um met2, loop to the TIA edge
cw_vcm vcm vss 10f  $ 100 um met2 to four samplers
cw_pidp pidp vss 3f  $ 30 um met2
cw_pidn pidn vss 3f  $ 30 um met2
cw_piep piep vss 3f  $ 30 um met2
cw_pien pien vss 3f  $ 30 um met2
cw_ck_i ck_i vss 15f  $ 150 um met2 to sampler and deserialiser
cw_ck_ib ck_ib vss 15f  $ 150 um met2
cw_ck_q ck_q vss 15f  $ 150 um met2
cw_ck_qb ck_qb vss 15f  $ 150 um met2
cw_d0 d0 vss 5f  $ 50 um met2
cw_d1 d1 vss 5f  $ 50 um met2
cw_e0 e0 vss 5f  $ 50 um met2
cw_e1 e1 vss 5f  $ 50 um met2
.ends
