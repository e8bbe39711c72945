block measurement, deserialiser: clk_div against the ck_q edge that loaded its word
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/dff.sp
.include spice/dff_sync.sp
.include spice/div2.sp
.include spice/deser.sp
.param vdd=1.8

* SUPPLY AND CLOCKS
vsupply vdd 0 {vdd}
vck_i ck_i_source 0 pulse(0 {vdd} {1.00n-20p} 40p 40p 460p 1n)
rck_i ck_i_source ck_i 200
cw_ck_i ck_i 0 15f  $ 150 um met2 from the clock buffer
vck_q ck_q_source 0 pulse(0 {vdd} {1.25n-20p} 40p 40p 460p 1n)
rck_q ck_q_source ck_q 200
cw_ck_q ck_q 0 15f  $ 150 um met2 from the clock buffer
vck_ib ck_ib_source 0 pulse(0 {vdd} {1.50n-20p} 40p 40p 460p 1n)
rck_ib ck_ib_source ck_ib 200
cw_ck_ib ck_ib 0 15f  $ 150 um met2 from the clock buffer
vck_qb ck_qb_source 0 pulse(0 {vdd} {1.75n-20p} 40p 40p 460p 1n)
rck_qb ck_qb_source ck_qb 200
cw_ck_qb ck_qb 0 15f  $ 150 um met2 from the clock buffer

* SAMPLER OUTPUTS
v_d0 d0_drive 0 0
r_d0 d0_drive d0 1k
v_d1 d1_drive 0 0
r_d1 d1_drive d1 1k
v_e0 e0_drive 0 0
r_e0 e0_drive e0 1k
v_e1 e1_drive 0 0
r_e1 e1_drive e1 1k

* RESET
vrstb rstb_source 0 pwl(0 0 2n 0 2.04n {vdd})
rrstb rstb_source rstb 1k

* DESERIALISER
xdut d0 d1 e0 e1 ck_i ck_ib ck_q ck_qb rstb rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rxe7 rxe6 rxe5 rxe4 rxe3 rxe2 rxe1 rxe0 clk_div clk_word vdd 0 deser
cw_rxd7 rxd7 0 22f  $ 200 um met2 and a flop input
cw_rxd6 rxd6 0 22f  $ 200 um met2 and a flop input
cw_rxd5 rxd5 0 22f  $ 200 um met2 and a flop input
cw_rxd4 rxd4 0 22f  $ 200 um met2 and a flop input
cw_rxd3 rxd3 0 22f  $ 200 um met2 and a flop input
cw_rxd2 rxd2 0 22f  $ 200 um met2 and a flop input
cw_rxd1 rxd1 0 22f  $ 200 um met2 and a flop input
cw_rxd0 rxd0 0 22f  $ 200 um met2 and a flop input
cw_rxe7 rxe7 0 22f  $ 200 um met2 and a flop input
cw_rxe6 rxe6 0 22f  $ 200 um met2 and a flop input
cw_rxe5 rxe5 0 22f  $ 200 um met2 and a flop input
cw_rxe4 rxe4 0 22f  $ 200 um met2 and a flop input
cw_rxe3 rxe3 0 22f  $ 200 um met2 and a flop input
cw_rxe2 rxe2 0 22f  $ 200 um met2 and a flop input
cw_rxe1 rxe1 0 22f  $ 200 um met2 and a flop input
cw_rxe0 rxe0 0 22f  $ 200 um met2 and a flop input
cw_clk_div clk_div 0 35f  $ 300 um met2 and the logic clock input
cw_clk_word clk_word 0 35f  $ 300 um met2 and the logic clock input

.options klu

.control
set num_threads=1
save v(ck_q) v(xdut.half) v(xdut.quarter) v(xdut.word_load) v(clk_div)
tran 10p 22n 0 10p
wrdata deser_clocks.txt v(ck_q) v(xdut.half) v(xdut.quarter) v(xdut.word_load) v(clk_div)
.endc
.end
