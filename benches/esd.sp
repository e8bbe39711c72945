esd bench, 2 kV human-body-model zaps into the unpowered slice's input, return and supply pins
.include spice/pad_esd.sp
.include spice/tia.sp
.include spice/supply_filter.sp
.include spice/rail_clamp.sp
.include spice/decap.sp
.include spice/la_stage.sp
.include spice/ground_tie.sp
.include spice/pd_match.sp
.include spice/pd_filter.sp
.include spice/pin_esd.sp
.param vdd=1.8

* ZAP
* A 2 kV human-body-model pulse, 1.33 A after a 10 ns rise and a 150 ns decay. vss_fe is the reference node,
* and no supply source is present. For a zap against vdd_fe the current returns into vdd_fe, so vss_fe then
* floats with the rest of the slice exactly as in a zap against a grounded vdd_fe. The pad, pd_bias,
* dummy_return and quiet_ground are zapped against vss_fe and vdd_fe, and the other supply pins against vss_fe.
* zap selects the case, and each source takes +1, -1 or 0 from it.
.param zap=1
.param pad_vss={(zap==1)-(zap==2)} pad_vdd={(zap==3)-(zap==4)}
.param vdd_ck_vss={(zap==5)-(zap==6)} vss_ck_vss={(zap==7)-(zap==8)}
.param vdd_dig_vss={(zap==9)-(zap==10)} vss_dig_vss={(zap==11)-(zap==12)}
.param bias_vss={(zap==13)-(zap==14)} bias_vdd={(zap==15)-(zap==16)}
.param return_vss={(zap==17)-(zap==18)} return_vdd={(zap==19)-(zap==20)}
.param quiet_vss={(zap==21)-(zap==22)} quiet_vdd={(zap==23)-(zap==24)}
vhbm hbm 0 pwl(0n 0 2n 0.266 5n 0.75 10n 1.33 15n 1.286 20n 1.244 30n 1.164 40n 1.089 60n 0.953 80n 0.834
+ 100n 0.7299 130n 0.5976 160n 0.4893 200n 0.3748 250n 0.2685 300n 0.1924 400n 0.09878 500n 0.05072 600n 0.02604)
bzap_pad_vss vss_fe pad i={pad_vss}*v(hbm)
bzap_pad_vdd vdd_fe pad i={pad_vdd}*v(hbm)
bzap_vdd_ck vss_fe vdd_ck i={vdd_ck_vss}*v(hbm)
bzap_vss_ck vss_fe vss_ck i={vss_ck_vss}*v(hbm)
bzap_vdd_dig vss_fe vdd_dig i={vdd_dig_vss}*v(hbm)
bzap_vss_dig vss_fe vss_dig i={vss_dig_vss}*v(hbm)
bzap_bias_vss vss_fe pd_bias i={bias_vss}*v(hbm)
bzap_bias_vdd vdd_fe pd_bias i={bias_vdd}*v(hbm)
bzap_return_vss vss_fe dummy_return i={return_vss}*v(hbm)
bzap_return_vdd vdd_fe dummy_return i={return_vdd}*v(hbm)
bzap_quiet_vss vss_fe quiet_ground i={quiet_vss}*v(hbm)
bzap_quiet_vdd vdd_fe quiet_ground i={quiet_vdd}*v(hbm)
vreference vss_fe 0 0

* FRONT END
* Every diode's series resistance at ESD currents is the kit's: sky130_fd_pr__diode_pw2nd_05v5_esd and
* sky130_fd_pr__diode_pd2nw_05v5_esd hold 1.1101 ohm in series with the junction (SKY130 combined models,
* continuous/models_diodes.spice, converted from xesd_ndiode_h_100). It is taken for a diode of 408 um of
* perimeter (8 fingers of 0.5 x 25 um), and pad_esd, pin_esd and ground_tie scale it for each diode by perimeter.
xpad pad core vdd_fe vss_fe pad_esd well_ohm=1.11
xpadd dummy_pad dummy vdd_fe vss_fe pad_esd well_ohm=1.11
xmatch dummy_pad dummy_return quiet_ground pd_match
xpdbias vdd_fe vss_fe pd_bias pd_filter
xbias_esd pd_bias vdd_fe vss_fe pin_esd fingers=12 well_ohm=1.11  $ 0.74 ohm keeps the filter's gate under 4 V at slow
xreturn_esd dummy_return vdd_fe vss_fe pin_esd fingers=6 well_ohm=1.11  $ six fingers as the pad's primaries, which carry the same 1.33 A
xquiet_esd quiet_ground vdd_fe vss_fe pin_esd fingers=6 well_ohm=1.11  $ six fingers as the pad's primaries, which carry the same 1.33 A
xfilter vdd_fe vss_fe vdd_tia supply_filter
xtia core dummy tiap tian ctlp ctln vbn_tia vdd_tia vss_fe tia

* LOOP AND BIAS
* The unpowered offset loop stalled the time step in the negative zap at slow, so it is replaced by its
* integrator on ctlp and by the diode-connected device on ctln, which hold both near vss_fe. That is the worst
* case for the sink gates, whose drains are on the inputs. The bias is replaced by its unit reference device.
rloop_ctlp ctlp integrator 500  $ integrator zero resistor
cloop_ctlp integrator vss_fe 40p  $ integrator capacitor
rloop_leak integrator vss_fe 1g  $ gives ctlp a path at dc for the tie's sweep, 40 ms with the capacitor
rloop_ctln ctln vss_fe 10k  $ diode-connected dummy reference at low current
rbias_vbn vbn_tia vss_fe 10k  $ diode-connected unit reference at low current
rbias_vbn_la vbn_la vss_fe 10k  $ diode-connected unit reference at low current

* SUPPLY NETWORK
* As the slice builds it: decoupling and a rail clamp on each pair, the met3 strap between vss_fe and vss_ck,
* and the ground tie and the damped 3 pF between vss_dig and vss_ck. The blocks' own paths between the rails are left out, because
* they would only lower the rail peaks.
xdecap_fe vdd_fe vss_fe decap bare=630 damped=1260
xdecap_ck vdd_ck vss_ck decap bare=630 damped=1260
xdecap_dig vdd_dig vss_dig decap bare=1890 damped=3780
xclamp_fe vdd_fe vss_fe rail_clamp
xclamp_ck vdd_ck vss_ck rail_clamp
xclamp_dig vdd_dig vss_dig rail_clamp
xtie_dig vss_dig vss_ck ground_tie well_ohm=1.11
xcross vss_ck cross sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xrcross cross vss_dig sky130_fd_pr__res_generic_po w=4 l=1.23
rground vss_fe vss_ck sky130_fd_pr__res_generic_m3 w=10 l=40

* GROUND TIE IN OPERATION
* A second tie with its operating series resistance, swept over the grounds' movement once the zaps have run.
xtie_probe tie_probe 0 ground_tie
vtie_probe tie_probe 0 0

* SAMPLER INPUTS
* The LA's last stage drives the four samplers' input devices, whose sources and bulk are on vss_ck. The
* series switch between them is left out, which puts the LA output straight on the gates. The stage before is
* unpowered and holds the last stage's inputs at its load resistors.
rla_s5p s5p vdd_fe 2.4k  $ fifth stage's load, 1.7 x 1.41 um of res_high_po
rla_s5n s5n vdd_fe 2.4k  $ fifth stage's load
xla_out s5p s5n laoutp laoutn vbn_la vdd_fe vss_fe la_stage pair_width=10 pair_count=2 tail_units=16 load_length=0.95 load_width=2.85
xsampler intp laoutp vss_ck vss_ck sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4  $ the four samplers' input devices
xprecharge intp clock vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=4  $ their precharge devices
rclock clock vss_ck 10k  $ unpowered clock buffer holds the clock low
cw_laoutp laoutp vss_fe 20f  $ 200 um met2 to four samplers and the loop
cw_laoutn laoutn vss_fe 20f  $ 200 um met2 to four samplers and the loop

* LOGIC INPUTS
* Two of the deserialiser's output inverters, on vdd_ck and vss_ck, drive a word bit high and low into the
* first gate of a word buffer on vdd_dig and vss_dig.
rword_high word_high_in vss_ck 10k  $ unpowered stage before, output high
rword_low word_low_in vdd_ck 10k  $ unpowered stage before, output low
xword_high_n word_high word_high_in vss_ck vss_ck sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the deserialiser's output nfet
xword_high_p word_high word_high_in vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ the deserialiser's output pfet
xword_low_n word_low word_low_in vss_ck vss_ck sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the deserialiser's output nfet
xword_low_p word_low word_low_in vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ the deserialiser's output pfet
xlogic_high_n logic_high word_high vss_dig vss_dig sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ word buffer's first nfet
xlogic_high_p logic_high word_high vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ word buffer's first pfet
xlogic_low_n logic_low word_low vss_dig vss_dig sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ word buffer's first nfet
xlogic_low_p logic_low word_low vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ word buffer's first pfet
cw_word_high word_high vss_ck 1f  $ 10 um met2 to the word buffer, as in the slice
cw_word_low word_low vss_ck 1f  $ 10 um met2 to the word buffer, as in the slice
cw_logic_high logic_high vss_dig 1f  $ the buffer's middle node
cw_logic_low logic_low vss_dig 1f  $ the buffer's middle node

* WIRE LOADS
cw_core core vss_fe 2f  $ 20 um met3, pad to the TIA edge
cw_dummy dummy vss_fe 2f  $ 20 um met3, dummy protection to the TIA edge
cw_dummy_pad dummy_pad vss_fe 20f  $ dummy protection's outer node to pd_match, no bond pad
cw_pd_bias pd_bias vss_fe 10f  $ 100 um met3, pin to the filter
cw_dummy_return dummy_return vss_fe 10f  $ 100 um met3, pin to pd_match
cw_quiet_ground quiet_ground vss_fe 10f  $ 100 um met3, pin to pd_match
cw_tiap tiap vss_fe 2f  $ 20 um met2, TIA edge to the LA
cw_tian tian vss_fe 2f  $ 20 um met2, TIA edge to the LA
cw_ctlp ctlp vss_fe 4f  $ 40 um met2, loop to the TIA edge
cw_ctln ctln vss_fe 4f  $ 40 um met2, loop to the TIA edge
cw_vbn_tia vbn_tia vss_fe 10f  $ 100 um met2, bias to the TIA
cw_vbn_la vbn_la vss_fe 15f  $ 150 um met2 along six LA stages

.control
set num_threads=1

* TIE CURRENT AT 50 MV
* A dc sweep that fails leaves the last transient's plot in place, so the sweep's length is checked.
dc vtie_probe -0.05 0.05 0.01
let points = length(i(vtie_probe))
if points <> 11
  echo "esd: the tie's sweep did not run"
  quit 1
end
let tie_leak = vecmax(abs(i(vtie_probe)))*1e9
set tie_leak = "$&tie_leak"

* TWENTY-FOUR CASES
* Counts and the worst gate are kept in variables, because every transient opens a plot of its own.
set cases = 0
set gate_peak = 0
foreach case pos_vss neg_vss pos_vdd neg_vdd pos_vdd_ck neg_vdd_ck pos_vss_ck neg_vss_ck pos_vdd_dig neg_vdd_dig pos_vss_dig neg_vss_dig pos_bias_vss neg_bias_vss pos_bias_vdd neg_bias_vdd pos_return_vss neg_return_vss pos_return_vdd neg_return_vdd pos_quiet_vss neg_quiet_vss pos_quiet_vdd neg_quiet_vdd
  let count = $cases + 1
  set cases = "$&count"
  alterparam zap = $cases
  reset
  * The resistor currents are saved after every reset. Saved once before the loop, they read 1.8 mA where the
  * resistor's own voltage gives 65 mA.
  save all @r.xpad.xseries.rsky130_fd_pr__res_generic_po[i] @r.xpadd.xseries.rsky130_fd_pr__res_generic_po[i]
  tran 0.1n 600n 0 1n uic

  * A transient that stopped early voids the run.
  let stop_time = time[length(time)-1]
  if stop_time < 599.9e-9
    echo "esd: transient of case $case stopped at $&stop_time s"
    quit 1
  end

  * PIN AND RAILS
  * The pin is the pad in the first four cases, with vdd_fe as the return in the third and fourth, and then
  * vdd_ck, vss_ck, vdd_dig and vss_dig in pairs, and last pd_bias, dummy_return and quiet_ground, each against
  * vss_fe and then vdd_fe.
  let count = $cases
  let pin = vecmax(abs(v(pad)-v(vss_fe)))
  if count > 2
    let pin = vecmax(abs(v(pad)-v(vdd_fe)))
  end
  if count > 4
    let pin = vecmax(abs(v(vdd_ck)-v(vss_fe)))
  end
  if count > 6
    let pin = vecmax(abs(v(vss_ck)-v(vss_fe)))
  end
  if count > 8
    let pin = vecmax(abs(v(vdd_dig)-v(vss_fe)))
  end
  if count > 10
    let pin = vecmax(abs(v(vss_dig)-v(vss_fe)))
  end
  if count > 12
    let pin = vecmax(abs(v(pd_bias)-v(vss_fe)))
  end
  if count > 14
    let pin = vecmax(abs(v(pd_bias)-v(vdd_fe)))
  end
  if count > 16
    let pin = vecmax(abs(v(dummy_return)-v(vss_fe)))
  end
  if count > 18
    let pin = vecmax(abs(v(dummy_return)-v(vdd_fe)))
  end
  if count > 20
    let pin = vecmax(abs(v(quiet_ground)-v(vss_fe)))
  end
  if count > 22
    let pin = vecmax(abs(v(quiet_ground)-v(vdd_fe)))
  end
  let rail = vecmax(abs(v(vdd_fe)-v(vss_fe)))
  let rail_ck = vecmax(abs(v(vdd_ck)-v(vss_ck)))
  let rail_dig = vecmax(abs(v(vdd_dig)-v(vss_dig)))
  let tie = vecmax(abs(v(vss_dig)-v(vss_ck)))
  let series = max(vecmax(abs(@r.xpad.xseries.rsky130_fd_pr__res_generic_po[i])), vecmax(abs(@r.xpadd.xseries.rsky130_fd_pr__res_generic_po[i])))*1000

  * GATES ON THE INPUTS
  * Gate to source, drain and bulk of every thin-oxide device with its gate, source or drain on in or
  * dummy. Every bulk is vss_fe.
  let mb = max(vecmax(abs(v(core)-v(xtia.gatep))), vecmax(abs(v(core)-v(vss_fe))))
  let mbd = max(vecmax(abs(v(dummy)-v(xtia.gaten))), vecmax(abs(v(dummy)-v(vss_fe))))
  let m1 = max(max(vecmax(abs(v(xtia.gatep)-v(core))), vecmax(abs(v(xtia.gatep)-v(tiap)))), vecmax(abs(v(xtia.gatep)-v(vss_fe))))
  let m1d = max(max(vecmax(abs(v(xtia.gaten)-v(dummy))), vecmax(abs(v(xtia.gaten)-v(tian)))), vecmax(abs(v(xtia.gaten)-v(vss_fe))))
  let sink = max(max(vecmax(abs(v(xtia.sink)-v(core))), vecmax(abs(v(xtia.sink)-v(xtia.legp)))), vecmax(abs(v(xtia.sink)-v(vss_fe))))
  let sinkd = max(max(vecmax(abs(v(xtia.sink)-v(dummy))), vecmax(abs(v(xtia.sink)-v(xtia.legn)))), vecmax(abs(v(xtia.sink)-v(vss_fe))))
  let ctl = max(vecmax(abs(v(ctlp)-v(core))), vecmax(abs(v(ctlp)-v(vss_fe))))
  let ctld = max(vecmax(abs(v(ctln)-v(dummy))), vecmax(abs(v(ctln)-v(vss_fe))))
  let mb = max(mb, mbd)
  let m1 = max(m1, m1d)
  let sink = max(sink, sinkd)
  let ctl = max(ctl, ctld)

  * GATES BETWEEN DOMAINS
  * The sampler's gate against its source and bulk on vss_ck and its drain, and the word buffer's inputs against
  * vss_dig, vdd_dig and their drains.
  let sampler = max(vecmax(abs(v(laoutp)-v(vss_ck))), vecmax(abs(v(laoutp)-v(intp))))
  let logic_n = max(max(vecmax(abs(v(word_high)-v(vss_dig))), vecmax(abs(v(word_low)-v(vss_dig)))), max(vecmax(abs(v(word_high)-v(logic_high))), vecmax(abs(v(word_low)-v(logic_low)))))
  let logic_p = max(vecmax(abs(v(word_high)-v(vdd_dig))), vecmax(abs(v(word_low)-v(vdd_dig))))
  let logic = max(logic_n, logic_p)

  * FILTER AND MATCHING CAPACITORS
  * The filter's gate capacitor has source, drain and bulk on vss_fe. The MIMs of pd_match hold no thin oxide,
  * and their peaks are printed for reference.
  let filter = vecmax(abs(v(xpdbias.hold)-v(vss_fe)))
  let mim = max(vecmax(abs(v(dummy_return)-v(dummy_pad))), vecmax(abs(v(quiet_ground)-v(dummy_pad))))

  let gate = max(max(max(mb, m1), max(sink, ctl)), max(max(sampler, logic), filter))
  let worst = max($gate_peak, gate)
  set gate_peak = "$&worst"

  echo "{$case}_pin_v = $&pin"
  echo "{$case}_rail_v = $&rail"
  echo "{$case}_rail_ck_v = $&rail_ck"
  echo "{$case}_rail_dig_v = $&rail_dig"
  echo "{$case}_tie_v = $&tie"
  echo "{$case}_series_ma = $&series"
  echo "{$case}_mb_v = $&mb"
  echo "{$case}_m1_v = $&m1"
  echo "{$case}_sink_v = $&sink"
  echo "{$case}_ctl_v = $&ctl"
  echo "{$case}_sampler_v = $&sampler"
  echo "{$case}_logic_v = $&logic"
  echo "{$case}_filter_v = $&filter"
  echo "{$case}_mim_v = $&mim"
  echo "{$case}_gate_v = $&gate"
end

* VERDICT
* The judged figure is printed only once every case has run.
let count = $cases
if count < 24
  echo "esd: $cases of twenty-four cases ran"
  quit 1
end
echo "gate_peak_v = $gate_peak"
echo "tie_50mv_na = $tie_leak"
.endc
.end
