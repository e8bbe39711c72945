* FRONT END
.subckt pad_esd pad core vdd vss
cpad pad vss 200f
rlink pad core 0.1
.ends

.subckt tia in dummy outp outn ctlp ctln vbn vdd vss
rin in src 30
vsense src vss dc 0.5
bsink in vss i = 400u*min(max((v(ctlp)-0.4)/0.8, 0), 1)
bout rawp vss v = 1.25 + 500*i(vsense)
rpolep rawp outp 500
cpolep outp vss 127f
boutn rawn vss v = 1.25 - 500*400u*min(max((v(ctln)-0.4)/0.8, 0), 1)
rpolen rawn outn 500
cpolen outn vss 127f
.ends

.subckt la_stage inp inn outp outn vbn vdd vss
bdiff rawd vss v = 0.4*tanh(2*(v(inp)-v(inn))/0.4)
rpole rawd dif 100
cpole dif vss 0.27p
bop outp vss v = v(vdd) - 0.2 + 0.5*v(dif)
bon outn vss v = v(vdd) - 0.2 - 0.5*v(dif)
.ends

.subckt la inp inn outp outn vbn vdd vss
bdiff rawd vss v = 0.2*tanh(30*(v(inp)-v(inn))/0.2)
rpole rawd dif 100
cpole dif vss 0.53p
bop outp vss v = v(vdd) - 0.1 + 0.5*v(dif)
bon outn vss v = v(vdd) - 0.1 - 0.5*v(dif)
.ends

.subckt offset_loop senp senn ctlp ctln fast hold vbn vdd vss
bint vss integ i = (v(hold) > 0.9 ? 0 : 1) * (v(fast) > 0.9 ? 10u : 1u) * (v(senp)-v(senn))
cint integ vss 10p
rleak integ vss 1g
bctlp ctlp vss v = 0.45 + v(integ)
bctln ctln vss v = 0.45 - v(integ)
.ends

.subckt bias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd vss
rref iref vss 15.2k
bt vbn_tia vss v = 0.76
bl vbn_la vss v = 0.76
bo vbn_loop vss v = 0.76
bp vbn_pi vss v = 0.76
bc vbn_ck vss v = 0.76
bm vcm vss v = v(vdd) - 0.1
.ends

* SAMPLING
.subckt sampler inp inn clk cal vcm trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
bdif dif vss v = (v(cal) > 0.9 ? 0 : v(inp)-v(inn)) + 1.6m*((v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)+16*v(trim4))/v(vdd) - 32*v(trim5)/v(vdd))
aadc [dif] [ddif] adc_dif
aclk [clk] [dclk] adc_clk
aff ddif dclk nul nul dq dqb ff_sampler
adac [dq dqb] [lq lqb] dac_out
bq q vss v = v(lq)*v(vdd)
bqb qb vss v = v(lqb)*v(vdd)
.model adc_dif adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model adc_clk adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model ff_sampler d_dff(clk_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=20e-12 fall_delay=20e-12)
.model dac_out dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)
.ends

* CLOCKING
.subckt pi ip in qp qn th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq outp outn vbn vdd vss
bweight wi vss v = (v(th0)+v(th1)+v(th2)+v(th3)+v(th4)+v(th5)+v(th6)+v(th7)+v(th8)+v(th9)+v(th10)+v(th11)+v(th12)+v(th13)+v(th14)+v(th15))/v(vdd)
bmix mix vss v = (v(si) > 0.9 ? 1 : -1)*v(wi)/16*(v(ip)-v(in)) + (v(sq) > 0.9 ? 1 : -1)*(1-v(wi)/16)*(v(qp)-v(qn))
bop outp vss v = 1.5 + 0.5*v(mix)
bon outn vss v = 1.5 - 0.5*v(mix)
.ends

.subckt clkbuf inp inn ck ckb vbn vdd vss
bck rawck vss v = v(vdd)*(0.5 + 0.5*tanh(40*(v(inp)-v(inn))))
bckb rawckb vss v = v(vdd)*(0.5 - 0.5*tanh(40*(v(inp)-v(inn))))
rck rawck ck 100
cck ck vss 100f
rckb rawckb ckb 100
cckb ckb vss 100f
.ends

* DESERIALISER
.subckt dff d ck q vdd vss
ain [d ck] [dd dck] adc_logic
aff dd dck nul nul dq dqb ff_logic
aout [dq] [lq] dac_logic
bq q vss v = v(lq)*v(vdd)
.model adc_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model ff_logic d_dff(clk_delay=80e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=20e-12 fall_delay=20e-12)
.model dac_logic dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)
.ends

.subckt div2 ck rstb q qb vdd vss
ain [ck rstb] [dck drstb] adc_div
ainv drstb dreset inv_div
aff dqb dck nul dreset dq dqb ff_div
aout [dq dqb] [lq lqb] dac_div
bq q vss v = v(lq)*v(vdd)
bqb qb vss v = v(lqb)*v(vdd)
.model adc_div adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model inv_div d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model ff_div d_dff(clk_delay=80e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=20e-12 fall_delay=20e-12)
.model dac_div dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)
.ends

* Deserialiser parent on the stand-in flops
.subckt deser d0 d1 e0 e1 ck_i ck_ib ck_q ck_qb rstb rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rxe7 rxe6 rxe5 rxe4 rxe3 rxe2 rxe1 rxe0 clk_div clk_word vdd vss
xr_d0 d0 ck_i r_d0 vdd vss dff
xr_e0 e0 ck_i r_e0 vdd vss dff
xr_d1 d1 ck_i r_d1 vdd vss dff
xh_e1 e1 ck_ib h_e1 vdd vss dff
xs_d0 r_d0 ck_i s_d0 vdd vss dff
xs_e0 r_e0 ck_i s_e0 vdd vss dff
xs_d1 r_d1 ck_i s_d1 vdd vss dff
xs_e1 h_e1 ck_i s_e1 vdd vss dff
xt_d0a s_d0 ck_i d0_a vdd vss dff
xt_d0b d0_a ck_i d0_b vdd vss dff
xt_d0c d0_b ck_i d0_c vdd vss dff
xt_d0d d0_c ck_i d0_d vdd vss dff
xt_d1a s_d1 ck_i d1_a vdd vss dff
xt_d1b d1_a ck_i d1_b vdd vss dff
xt_d1c d1_b ck_i d1_c vdd vss dff
xt_d1d d1_c ck_i d1_d vdd vss dff
xt_e0a s_e0 ck_i e0_a vdd vss dff
xt_e0b e0_a ck_i e0_b vdd vss dff
xt_e0c e0_b ck_i e0_c vdd vss dff
xt_e0d e0_c ck_i e0_d vdd vss dff
xt_e1a s_e1 ck_i e1_a vdd vss dff
xt_e1b e1_a ck_i e1_b vdd vss dff
xt_e1c e1_b ck_i e1_c vdd vss dff
xt_e1d e1_c ck_i e1_d vdd vss dff
xdiv1 ck_i rstb c2 c2b vdd vss div2
xdiv2 c2 rstb clk_div c4b vdd vss div2
xdiv3 clk_div rstb clk_word c8b vdd vss div2
xo_d0 d0_d clk_div rxd0 vdd vss dff
xo_e0 e0_d clk_div rxe0 vdd vss dff
xo_d1 d1_d clk_div rxd1 vdd vss dff
xo_e1 e1_d clk_div rxe1 vdd vss dff
xo_d2 d0_c clk_div rxd2 vdd vss dff
xo_e2 e0_c clk_div rxe2 vdd vss dff
xo_d3 d1_c clk_div rxd3 vdd vss dff
xo_e3 e1_c clk_div rxe3 vdd vss dff
xo_d4 d0_b clk_div rxd4 vdd vss dff
xo_e4 e0_b clk_div rxe4 vdd vss dff
xo_d5 d1_b clk_div rxd5 vdd vss dff
xo_e5 e1_b clk_div rxe5 vdd vss dff
xo_d6 d0_a clk_div rxd6 vdd vss dff
xo_e6 e0_a clk_div rxe6 vdd vss dff
xo_d7 d1_a clk_div rxd7 vdd vss dff
xo_e7 e1_a clk_div rxe7 vdd vss dff
.ends
