supply bench, input-referred current per volt on every supply and ground pin of the slice
.include spice/channel.sp
.include spice/pad_esd.sp
.include spice/pd_match.sp
.include spice/pd_filter.sp
.include spice/tia.sp
.include spice/supply_filter.sp
.include spice/la_stage.sp
.include spice/la.sp
.include spice/offset_loop.sp
.include spice/bias.sp
.include spice/pi.sp
.include spice/clkbuf.sp
.include spice/sampler.sp
.include spice/dff.sp
.include spice/dff_sync.sp
.include spice/div2.sp
.include spice/deser.sp
.include spice/decap.sp
.include spice/rail_clamp.sp
.include spice/ground_tie.sp
.include spice/rx_slice.sp
.param vdd=1.8
.param first_start=6n first_stop=30n second_start=34n second_stop=58n window=24n
.csparam first_start={first_start}
.csparam first_stop={first_stop}
.csparam second_start={second_start}
.csparam second_stop={second_stop}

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
etone_vdd_ck tone_vdd_ck 0 tones_first 0 1
lbond_vdd_ck board_vdd_ck bond_vdd_ck 1n
rbond_vdd_ck bond_vdd_ck vdd_ck 0.1
vvss_ck board_vss_ck tone_vss_ck dc 0 ac 0
etone_vss_ck tone_vss_ck 0 tones_second 0 1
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
* running samplers: four tones of 10 mV, first on vdd_ck and then on vss_ck. The tones sit on the grid of the
* 24 ns window, which also holds whole periods of the 125 MHz word clock, and no two of them differ or add up
* to a multiple of 500 MHz, so the clocks' mixing products miss the other tones. Each set ramps over 2 ns and
* settles 2 ns before its window.
venvelope_first envelope_first 0 pwl(0 0 {first_start-4n} 0 {first_start-2n} 1 {first_stop} 1 {first_stop+2n} 0)
venvelope_second envelope_second 0 pwl(0 0 {second_start-4n} 0 {second_start-2n} 1)
btones_first tones_first 0 v = 10m*v(envelope_first)*(sin(2*pi*{5/window}*time) + sin(2*pi*{14/window}*time)
+ + sin(2*pi*{28/window}*time) + sin(2*pi*{47/window}*time))
btones_second tones_second 0 v = 10m*v(envelope_second)*(sin(2*pi*{5/window}*time) + sin(2*pi*{14/window}*time)
+ + sin(2*pi*{28/window}*time) + sin(2*pi*{47/window}*time))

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

.save v(xrx.laoutp) v(xrx.laoutn) v(tone_vdd_ck) v(tone_vss_ck) v(xrx.ck_i) v(pd_bias) v(land)
.options klu
.control
set num_threads=1
op
print v(xrx.ck_i) v(xrx.laoutp)-v(xrx.laoutn) v(pd_bias) v(land)

* TRANSIMPEDANCE
alter @ipd[acmag] = 1
ac dec 40 1e6 2e9
let zt = abs(v(xrx.laoutp)-v(xrx.laoutn))
wrdata supply_zt.txt zt
alter @ipd[acmag] = 0

* PINS IN TURN
foreach case vdd_fe vss_fe vdd_ck vss_ck vdd_dig vss_dig package
  alter @v{$case}[acmag] = 1
  ac dec 40 1e6 2e9
  let response = abs(v(xrx.laoutp)-v(xrx.laoutn))
  wrdata supply_ac_{$case}.txt response
  alter @v{$case}[acmag] = 0
end

* CLOCKED
tran 10p $&second_stop 4n
let response = v(xrx.laoutp)-v(xrx.laoutn)
wrdata supply_tran.txt response v(tone_vdd_ck) v(tone_vss_ck)
echo "vdd_ck $&first_start $&first_stop" > supply_windows.txt
echo "vss_ck $&second_start $&second_stop" >> supply_windows.txt
rusage totalcputime
.endc
.end
