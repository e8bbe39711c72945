esd bench, 2 kV human-body-model zaps into the unpowered front end
.include spice/pad_esd.sp
.include spice/tia.sp
.include spice/supply_filter.sp
.include spice/rail_clamp.sp
.include spice/decap.sp
.param vdd=1.8
.param zap_vss=1 zap_vdd=0

* ZAP
* A 2 kV human-body-model pulse, 1.33 A after a 10 ns rise and a 150 ns decay, into the pad. vss_fe is the
* reference node, and no supply source is present. For a zap against vdd_fe the current returns into vdd_fe,
* so vss_fe then floats with the rest of the slice exactly as in a zap against a grounded vdd_fe.
vhbm hbm 0 pwl(0n 0 2n 0.266 5n 0.75 10n 1.33 15n 1.286 20n 1.244 30n 1.164 40n 1.089 60n 0.953 80n 0.834
+ 100n 0.7299 130n 0.5976 160n 0.4893 200n 0.3748 250n 0.2685 300n 0.1924 400n 0.09878 500n 0.05072 600n 0.02604)
bzap_vss vss_fe pad i={zap_vss}*v(hbm)
bzap_vdd vdd_fe pad i={zap_vdd}*v(hbm)
vreference vss_fe 0 0

* FRONT END
* The diodes' series resistance at ESD currents is an estimate of 200 ohm um of perimeter.
xpad pad core vdd_fe vss_fe pad_esd well_ohm=0.5
xpadd dummy_pad dummy vdd_fe vss_fe pad_esd well_ohm=0.5
xfilter vdd_fe vss_fe vdd_tia supply_filter
xtia core dummy tiap tian ctlp ctln vbn_tia vdd_tia vss_fe tia
xclamp vdd_fe vss_fe rail_clamp
xdecap vdd_fe vss_fe decap bare=630 damped=1260

* LOOP AND BIAS
* The unpowered offset loop stalled the time step in the negative zap at slow, so it is replaced by its
* integrator on ctlp and by the diode-connected device on ctln, which hold both near vss_fe. That is the worst
* case for the sink gates, whose drains are on the inputs. The bias is replaced by its unit reference device.
rloop_ctlp ctlp integrator 500  $ integrator zero resistor
cloop_ctlp integrator vss_fe 40p  $ integrator capacitor
rloop_ctln ctln vss_fe 10k  $ diode-connected dummy reference at low current
rbias_vbn vbn_tia vss_fe 10k  $ diode-connected unit reference at low current

* WIRE LOADS
cw_core core vss_fe 2f  $ 20 um met3, pad to the TIA edge
cw_dummy dummy vss_fe 2f  $ 20 um met3, dummy protection to the TIA edge
cw_dummy_pad dummy_pad vss_fe 20f  $ dummy protection's outer node, no bond pad
cw_tiap tiap vss_fe 2f  $ 20 um met2, TIA edge to the LA
cw_tian tian vss_fe 2f  $ 20 um met2, TIA edge to the LA
cw_ctlp ctlp vss_fe 4f  $ 40 um met2, loop to the TIA edge
cw_ctln ctln vss_fe 4f  $ 40 um met2, loop to the TIA edge
cw_vbn_tia vbn_tia vss_fe 10f  $ 100 um met2, bias to the TIA

.control
set num_threads=1
* Counts and figures are kept in variables, because every transient opens a plot of its own.
set cases = 0
set gate_peak = 0

* FOUR CASES
foreach case pos_vss neg_vss pos_vdd neg_vdd
  let count = $cases + 1
  set cases = "$&count"
  if count = 1
    alterparam zap_vss=1
    alterparam zap_vdd=0
  end
  if count = 2
    alterparam zap_vss=-1
  end
  if count = 3
    alterparam zap_vss=0
    alterparam zap_vdd=1
  end
  if count = 4
    alterparam zap_vdd=-1
  end
  reset
  tran 0.1n 600n 0 1n uic

  * A transient that stopped early voids the run.
  let stop_time = time[length(time)-1]
  if stop_time < 599.9e-9
    echo "esd: transient of case $case stopped at $&stop_time s"
    quit 1
  end

  * PAD AND RAIL
  * The return is vss_fe in the first two cases and vdd_fe in the last two.
  let count = $cases
  if count <= 2
    let pad = vecmax(abs(v(pad)-v(vss_fe)))
  else
    let pad = vecmax(abs(v(pad)-v(vdd_fe)))
  end
  let rail = vecmax(abs(v(vdd_fe)-v(vss_fe)))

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
  let gate = max(max(mb, m1), max(sink, ctl))
  let worst = max($gate_peak, gate)
  set gate_peak = "$&worst"

  set {$case}_pad = "$&pad"
  set {$case}_rail = "$&rail"
  set {$case}_mb = "$&mb"
  set {$case}_m1 = "$&m1"
  set {$case}_sink = "$&sink"
  set {$case}_ctl = "$&ctl"
  set {$case}_gate = "$&gate"
end

* FIGURES
* Printed only once all four cases have run.
let count = $cases
if count < 4
  echo "esd: $cases of four cases ran"
  quit 1
end
echo "pos_vss_pad_v = $pos_vss_pad"
echo "pos_vss_rail_v = $pos_vss_rail"
echo "pos_vss_mb_v = $pos_vss_mb"
echo "pos_vss_m1_v = $pos_vss_m1"
echo "pos_vss_sink_v = $pos_vss_sink"
echo "pos_vss_ctl_v = $pos_vss_ctl"
echo "pos_vss_gate_v = $pos_vss_gate"
echo "neg_vss_pad_v = $neg_vss_pad"
echo "neg_vss_rail_v = $neg_vss_rail"
echo "neg_vss_mb_v = $neg_vss_mb"
echo "neg_vss_m1_v = $neg_vss_m1"
echo "neg_vss_sink_v = $neg_vss_sink"
echo "neg_vss_ctl_v = $neg_vss_ctl"
echo "neg_vss_gate_v = $neg_vss_gate"
echo "pos_vdd_pad_v = $pos_vdd_pad"
echo "pos_vdd_rail_v = $pos_vdd_rail"
echo "pos_vdd_mb_v = $pos_vdd_mb"
echo "pos_vdd_m1_v = $pos_vdd_m1"
echo "pos_vdd_sink_v = $pos_vdd_sink"
echo "pos_vdd_ctl_v = $pos_vdd_ctl"
echo "pos_vdd_gate_v = $pos_vdd_gate"
echo "neg_vdd_pad_v = $neg_vdd_pad"
echo "neg_vdd_rail_v = $neg_vdd_rail"
echo "neg_vdd_mb_v = $neg_vdd_mb"
echo "neg_vdd_m1_v = $neg_vdd_m1"
echo "neg_vdd_sink_v = $neg_vdd_sink"
echo "neg_vdd_ctl_v = $neg_vdd_ctl"
echo "neg_vdd_gate_v = $neg_vdd_gate"
echo "gate_peak_v = $gate_peak"
.endc
.end
