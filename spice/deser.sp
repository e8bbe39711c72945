.subckt deser d0 d1 e0 e1 ck_i ck_ib ck_q ck_qb rstb rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0
+ rxe7 rxe6 rxe5 rxe4 rxe3 rxe2 rxe1 rxe0 clk_div clk_word vdd vss

* RESET SYNCHRONISER
* Reset leaves the synchroniser on ck_ib, so the dividers on ck_q see it released 750 ps before their next edge.
xreset_meta rstb ck_ib reset_meta vdd vss dff_sync
xreset_sync reset_meta ck_ib reset_sync vdd vss dff_sync

* FIRST CAPTURE
xd0_retime d0 ck_i d0_retime vdd vss dff
xe0_retime e0 ck_i e0_retime vdd vss dff
xd1_retime d1 ck_i d1_retime vdd vss dff
* e1 settles only at the next ck_i edge, so it goes through ck_ib first, and the other three streams
* wait one more ck_i cycle to match.
xe1_retime e1 ck_ib e1_retime vdd vss dff

* ALIGNMENT
xd0_tap0 d0_retime ck_i d0_tap0 vdd vss dff
xe0_tap0 e0_retime ck_i e0_tap0 vdd vss dff
xd1_tap0 d1_retime ck_i d1_tap0 vdd vss dff
xe1_tap0 e1_retime ck_i e1_tap0 vdd vss dff

* SHIFT BY FOUR
xd0_tap1 d0_tap0 ck_i d0_tap1 vdd vss dff
xd0_tap2 d0_tap1 ck_i d0_tap2 vdd vss dff
xd0_tap3 d0_tap2 ck_i d0_tap3 vdd vss dff
xe0_tap1 e0_tap0 ck_i e0_tap1 vdd vss dff
xe0_tap2 e0_tap1 ck_i e0_tap2 vdd vss dff
xe0_tap3 e0_tap2 ck_i e0_tap3 vdd vss dff
xd1_tap1 d1_tap0 ck_i d1_tap1 vdd vss dff
xd1_tap2 d1_tap1 ck_i d1_tap2 vdd vss dff
xd1_tap3 d1_tap2 ck_i d1_tap3 vdd vss dff
xe1_tap1 e1_tap0 ck_i e1_tap1 vdd vss dff
xe1_tap2 e1_tap1 ck_i e1_tap2 vdd vss dff
xe1_tap3 e1_tap2 ck_i e1_tap3 vdd vss dff

* DIVIDERS
* The chain runs from ck_q, so the word register catches the taps about halfway between their ck_i changes
* at every corner.
xhalf ck_q reset_sync half half_b vdd vss div2
xquarter half reset_sync quarter quarter_b vdd vss div2
xeighth quarter reset_sync eighth eighth_b vdd vss div2

* WORD REGISTER
xrxd0 d0_tap3 word_load rxd0 vdd vss dff
xrxd1 d1_tap3 word_load rxd1 vdd vss dff
xrxd2 d0_tap2 word_load rxd2 vdd vss dff
xrxd3 d1_tap2 word_load rxd3 vdd vss dff
xrxd4 d0_tap1 word_load rxd4 vdd vss dff
xrxd5 d1_tap1 word_load rxd5 vdd vss dff
xrxd6 d0_tap0 word_load rxd6 vdd vss dff
xrxd7 d1_tap0 word_load rxd7 vdd vss dff
xrxe0 e0_tap3 word_load rxe0 vdd vss dff
xrxe1 e1_tap3 word_load rxe1 vdd vss dff
xrxe2 e0_tap2 word_load rxe2 vdd vss dff
xrxe3 e1_tap2 word_load rxe3 vdd vss dff
xrxe4 e0_tap1 word_load rxe4 vdd vss dff
xrxe5 e1_tap1 word_load rxe5 vdd vss dff
xrxe6 e0_tap0 word_load rxe6 vdd vss dff
xrxe7 e1_tap0 word_load rxe7 vdd vss dff

* CLOCK BUFFERS
xload_b_n load_b quarter vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out of four into the load driver
xload_b_p load_b quarter vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
xload_n word_load load_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 flop clocks and wire, about 80 fF
xload_p word_load load_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nfet for equal edges
* clk_div goes through six small inverters, which stand in for the flop delay ahead of clk_word and the word.
* The word then changes about 0.15 ns after clk_div rises, so a capture 2 ns after that edge sits mid-word.
xdelay1_n div_delay1 quarter vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, delay rather than drive
xdelay1_p div_delay1 quarter vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for equal edges
xdelay2_n div_delay2 div_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, delay rather than drive
xdelay2_p div_delay2 div_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for equal edges
xdelay3_n div_delay3 div_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, delay rather than drive
xdelay3_p div_delay3 div_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for equal edges
xdelay4_n div_delay4 div_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, delay rather than drive
xdelay4_p div_delay4 div_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for equal edges
xdiv_b_n clk_div_b div_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out of three into the output driver
xdiv_b_p clk_div_b div_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
xdiv_n clk_div clk_div_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic clock input and 300 um
xdiv_p clk_div clk_div_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges
xword_b_n clk_word_b eighth vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out of three into the output driver
xword_b_p clk_word_b eighth vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
xword_n clk_word clk_word_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic clock input and 300 um
xword_p clk_word clk_word_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges

* CLOCK LOAD BALANCE
* Gate dummies bring ck_ib, ck_q and ck_qb up to the load on ck_i, because each clock buffer pair must see
* equal loads to hold its duty cycle.
xbal_ib_n vss ck_ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=20 mult=20 $ brings the port to the 75 fF of ck_i
xbal_ib_p vdd ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=20 mult=20 $ brings the port to the 75 fF of ck_i
xbal_ib_fine_n vss ck_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size pair for the last 1.5 fF
xbal_ib_fine_p vdd ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half-size pair for the last 1.5 fF
xbal_q_n vss ck_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=23 mult=23 $ brings the port to the 75 fF of ck_i
xbal_q_p vdd ck_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=23 mult=23 $ brings the port to the 75 fF of ck_i
xbal_q_fine_n vss ck_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size pair for the last 1.5 fF
xbal_q_fine_p vdd ck_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half-size pair for the last 1.5 fF
xbal_qb_n vss ck_qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=24 mult=24 $ brings the port to the 75 fF of ck_i
xbal_qb_p vdd ck_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=24 mult=24 $ brings the port to the 75 fF of ck_i
xbal_qb_fine_n vss ck_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size pair for the last 1.5 fF
xbal_qb_fine_p vdd ck_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half-size pair for the last 1.5 fF

* WIRE LOADS
cw_ck_i ck_i vss 15f $ 150 um met2 along the shift flops
cw_ck_ib ck_ib vss 5f $ 50 um met2
cw_ck_q ck_q vss 5f $ 50 um met2
cw_ck_qb ck_qb vss 5f $ 50 um met2
cw_reset_sync reset_sync vss 5f $ 50 um met1
cw_word_load word_load vss 10f $ 100 um met2 along the word register
cw_quarter quarter vss 3f $ 30 um met1
.ends deser
