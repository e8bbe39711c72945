# klarit

klarit is a 2 Gb/s NRZ optical receiver slice on SKY130 at 1.8 V. It takes a photodiode at its pad to a 16-bit
word at 125 MHz. The front end is a regulated common-gate TIA whose input device is held by a local booster
loop (gmB·RB), so the input resistance is divided by 1 + gmB·RB and the photodiode, package and pad capacitance
no longer set the bandwidth. A matched dummy side makes it pseudo-differential. Six resistively loaded CML
stages with an integrating DC-offset loop follow, then four StrongARM samplers with SR latches on half-rate I
and Q clocks from two current-mode phase interpolators, and transistor flops that deserialise to 8 data and 8
edge bits at 250 MHz. Every block of the data path is a hand-written SPICE subcircuit on the kit's devices
under `spice/`. Synthesisable logic gears the words up to 16 bits and holds the bang-bang CDR, sampler offset
calibration, the bring-up sequencer, a PRBS7 checker and an APB register block. C training code drives the
registers against a real-number SystemVerilog model whose parameters come from block benches at each corner.
The TIA with its dummy side is drawn by a script on the kit's layers, signed off with DRC and LVS, and every
bench of the lane simulates the netlist extracted from it. The front end, the clock path and the logic each
have their own supply and ground pins with damped on-chip decoupling and an RC-triggered rail clamp, the TIA
takes its supply through a filter, and both TIA inputs carry the same two-stage pad protection, so supply
coupling stays common to both. The photodiode's cathode sits on a land of the module that the slice biases from
its pd_bias pin, and the dummy input's source capacitance returns to that land and to a quiet-ground pin
through pads and bond wires of its own, as the signal input's returns. The words cross into the logic's domain
through buffers on its rails. The lane runs with every supply, ground and return pin behind its own bond wire,
and draws the logic's supply current on its pins.

```
 vdd_fe, vss_fe:   pad_esd x2, pd_match, pd_filter, pin_esd x3, supply_filter -> tia, la, offset_loop, bias, decap, rail_clamp
 vdd_ck, vss_ck:   pi x2, clkbuf x2, sampler x4, deser, decap, rail_clamp     (vss_fe and vss_ck strapped on chip)
 vdd_dig, vss_dig: word_buffer x18, decap, rail_clamp, rx_logic              (vss_dig to vss_ck by ground_tie and 3 pF only)
 module land <--bond-- pd_bias (pd_filter from vdd_fe)          offset_loop (gm-C, res_high_po + cap_mim_m3_1)
   |  photodiode  bond   package   ESD pad      +------------------------------------------------+
   +- 0.25 pF ---(L)---[RLGC]---+--[pad_esd]--+--> tia (RGC) ==> la (6 x la_stage) ==> sampler x4 --> deser --> word_buffer --> rxd, rxe
   +--bond-- dummy_return --+   (trace returns to the package ground)                ^d0 ^d1 ^e0 ^e1      clk_div, clk_word
 package ground --bond-- quiet_ground --+-- pd_match --[pad_esd]--> tia (dummy side)
 bench I,Q 1 GHz ==> pi_d (code)    ==> clkbuf ==> ck_i, ck_ib -----------------+----+   |   |              |
                 ==> pi_e (code+16) ==> clkbuf ==> ck_q, ck_qb ---------------------------+---+              v
 bench iref ----> bias (constant-gm core on res_high_po for TIA and LA, mirrors for the rest)    rx_logic: gearbox, cdr,
                                                                                                  pi_decode, offset_cal,
   th[15:0], si, sq, trims, cal, hold, fast  <------------------------------------------------   seq, prbs7_check, regs
                                                                                                        ^ APB
                                                                                                  fw (C training code)
```

## Results

Every figure below comes from `signoff run signoff/klarit.toml` and `signoff run signoff/tia.toml` in the
clean-clone `make test` of commit 1df5167, and the runs of 3fec643, which add the TX's DACs, gave the same
figures. The TIA's configuration ended in `SIGNOFF PASS`. The slice's ended
in `SIGNOFF OPEN`, because its open items are all in `signoff/pending`: the VCSEL driver slice's rows, which
are not built yet, supply_rejection, which the package ground's case misses, and sensitivity, which the fast
corner at 85 C misses, each after recorded attempts (below).
No release run (`--release`) was made of this version. The TIA is simulated from the netlist that Magic
extracts from its layout, with wiring capacitance, in every bench of both runs. The other blocks are schematic
netlists with junction areas and estimated wire loads, so signoff marks the rows of the lane and front end "met
on the schematic" and names those blocks in its notes, and the TIA is not among them. Rows on the model say so.
The lane is a transient of the whole transistor slice from the photodiode to the deserialiser's word buffers,
with every supply, ground and return pin behind its own 1 nH, 0.1 ohm bond wire and the logic's supply current
drawn on its own pins, so its bit counts prove no low error rate, and ngspice's devices are silent in
transient. Its interpolator code and trims are handed over by the logic and the training code running on the
model at the same corner. The datasheet (`doc/datasheet.rst`) gives the ports, registers, operating conditions
and the energy by block.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| PRBS7 errors, 20 uApp, typical (prbs_tt) | 0 | 0 in 272 bits | tt | lane, extracted TIA, code and trims from the model |
| PRBS7 errors, 20 uApp, every corner (prbs) | 0 | 0 in 272, 272 and 280 bits | tt, slow, fast | lane, extracted TIA |
| Bits compared (prbs_bits) | at least 254 | 272 to 280 | every corner | lane, extracted TIA |
| Energy per bit (energy) | at most 40 pJ/bit | 24.58 pJ/bit: 11.71 the slice's transistors, 12.87 the logic | tt | lane, extracted TIA, the logic's current from the routed block's power |
| PRBS7 errors at 10 uApp, stretch (prbs_10ua) | 0 | 0 in 272 bits | tt | lane, extracted TIA |
| Model eye height against the lane (model_agreement) | at most 20 % | 3.18 % worst (0.73 tt, 0.89 slow) | fast | model eye bench against the lane, extracted TIA |
| Model eye height against the lane at 10 uApp, project row (model_agreement_10ua) | at most 20 % | 3.19 % (model 160.6 mV, lane 155.7 mV) | tt | model eye bench against the lane at 10 uApp, extracted TIA |
| Zero crossings against ck_i, model against the lane, project row (model_timing) | at most 20 ps | 7.52 ps worst, from 3.19 | tt | model eye bench against the lane, extracted TIA |
| Mean LA output over the lead, project row (lead_offset) | at most 5 mV | 0.153 mV worst | slow | lane, extracted TIA |
| Ripple of each analog rail, project row (supply_ripple) | at most 10 mV | 3.022 mV worst (vdd_ck; vdd_fe 0.33 to 0.55 mV), from 2.337 | fast, 85 C | lane at every corner, -40 and 85 C, extracted TIA |
| Bounce of each analog ground against the bench's reference, project row (ground_bounce) | at most 5 mV | 4.995 mV worst, from 4.452 | fast | lane, extracted TIA |
| Input current per volt on every supply, ground and the package ground, project row (supply_rejection) | at most 200 uA/V | missed: 1013 uA/V worst (package ground), from 339.2 | slow, -40 C | supply bench, extracted TIA; pending with its attempts |
| Peak on a thin-oxide gate in a 2 kV HBM zap, project row (esd_gate) | at most 4 V | 3.81 V worst, from 3.74 | slow | esd bench, extracted TIA, the kit's ESD-diode resistance |
| Model errors at +-300 ppm, supply step and -40 to 85 C drift inside the count (model_errors) | 0 | 0 in 2,000,448 bits | every corner | model estimate, assumed jitter and noise below |
| Bits checked in each of the model's two runs (model_bits) | at least 10^6 | 1,000,224 | every corner | model |
| Photocurrent at an estimated 1e-12, project row (sensitivity) | at most 20 uApp | missed: 22.12 uApp (18.19 from noise alone) at fast, 85 C; 13.42 to 17.44 at the other five points | every corner, -40 and 85 C | model estimate on the lane with offset, dither and interference; pending with its attempts |
| Reset to lock, stretch (lock_time) | at most 20 us | 6.64 us | every corner | model with the training code |
| Scanned eye width at +-300 ppm, project row (scan_width) | at least 16 codes | 23 codes (24 tt and fast) | slow | model with the training code's eye scan |
| Logic bench failures (logic_bench) | 0 | 0 in 241 checks | RTL | Icarus and Verilator, logic around the model at tt |
| Outputs unknown after reset (logic_reset) | 0 | 0 | RTL | Icarus |
| Flow violations, routing DRC and antenna (flow_violations) | 0 | 0 | routed block | OpenROAD flow on sky130hd |
| Worst setup slack, slow and fast, 5 % derate on cells and nets (flow_setup) | at least 0 ns | 0.231 ns | slow library | OpenSTA on the routed block |
| Worst hold slack, slow and fast, 5 % derate on cells and nets (flow_hold) | at least 0 ns | 0.120 ns | fast library | OpenSTA on the routed block |
| Package trace loss at 1 GHz (channel_loss) | 1.95 to 2.05 dB | 2.00 dB | tt | channel model |
| Photodiode to sampler input (transimpedance) | at least 72 dBOhm | 82.09 dBOhm worst, up to 90.86 | fast, 85 C | frontend, extracted TIA |
| -3 dB bandwidth (bandwidth) | at least 1.3 GHz | 1.379 GHz worst, up to 2.428 | slow, 85 C | frontend, extracted TIA |
| Input-referred noise (noise) | at most 1.2 uA | 0.978 uA worst (0.879 slow, 0.933 tt) | fast, 85 C | frontend, extracted TIA |
| TIA alone, -3 dB bandwidth (tia_bandwidth) | at least 1.8 GHz | 1.891 GHz worst, up to 3.433 | slow, 85 C | tia bench, extracted TIA (signoff/tia.toml) |
| LA eye width at 500 uApp (la_eye) | at least 0.6 UI | 0.976 UI worst | slow, -40 C | la_eye, extracted TIA |
| Sampler offset after trim (sampler_offset) | at most 12 mV | 3.91 mV worst of 90 samples | fast | schematic, mismatch |
| Sampler offset before trim, stretch (sampler_offset_raw) | none | up to 14.8 mV of 90 samples | every corner | schematic, mismatch |
| Sampler decision time at 1 mV, stretch (sampler_decide_1mv) | at most 500 ps | 326 ps worst, from 184 | slow, 85 C | sampler_time, schematic |
| Interpolator codes per period (pi_codes) | 64 | 64 | every corner and temperature | schematic pi |
| Backward interpolator steps (pi_monotonic) | 0 | 0 | every corner and temperature | schematic pi |
| Interpolator INL at the clkbuf output (pi_inl) | at most 40 ps | 24.9 ps worst | fast, -40 C, sine reference as in the datasheet's Operating conditions | schematic pi, clkbuf loaded with the samplers and flops it drives |
| TX DAC codes whose current falls back, output at 0.7 V (tx_dac_monotonic) | 0 | 0 | every corner, -40 and 85 C | tx_dac bench, schematic (run of 3fec643) |
| TX DAC integral nonlinearity, output at 0.7 V (tx_dac_inl) | at most 1 LSB | 0.030 LSB worst | slow, 85 C | tx_dac bench, schematic (run of 3fec643) |

The interpolator's INL holds for the sine reference of the datasheet's Operating conditions (1 GHz, 0.15 V
peak a side on a 1.3 V common mode, through 50 ohm): a square reference of twice that amplitude takes it over
the 40 ps limit at the fast corner, while at the slow corner, where the specification sets the limit, it stays
within it.

Of the VCSEL driver slice, the bias and modulation DACs (`spice/tx_dac.sp`, 7 bits of 0.1 mA, thick-oxide
cascodes on the cathode, with `spice/tx_bias.sp`) and the VCSEL's rate-equation bench model
(`benches/lib/vcsel.sp`) are built. In the clean-clone run of 3fec643 the tx_dac bench read no backward step
and at most 0.030 LSB of INL over both DACs' 128 codes at 0.7 V (slow, 85 C) at every corner and at -40 and
85 C (rows tx_dac_monotonic and tx_dac_inl, met on the schematic). The vcsel bench (`signoff sim
signoff/klarit.toml vcsel`, no row, outside CI) reads the plan's threshold, slope, relaxation frequency,
K-factor, OMA and extinction ratio within 1.5 %, and `tests/test_vcsel.py` runs the model in CI. The DACs'
sum through the VCSEL model (tx_compliance) does not reach an operating point at -40 C yet, so that row, the
six rows of the transistor TX and its lane, and the drawn limiting amplifier's and sampler's own
configurations stand in `signoff/pending`.

The deserialiser bench passes its streams with 0 errors at every corner (deser_words), with a flip-flop clock
to q of 144.2 ps and a divider clock to q of 170.9 ps at slow, against 200 ps (dff_clock_to_q,
div2_clock_to_q), and no edge sample between two equal data bits differs from them in the lane (edge_samples).
The model handed codes 14, 13 and 15 to the lane at tt, slow and fast, with trims of 0 or -1, and predicted 15
codes of margin on the smaller side at each, where the lane's own zero crossings left 15.78, 15.20 and 14.96
codes. The lane's crossings sat 0.5 to 7.5 ps later against ck_i than the model's (model_timing). The lane's
eye at the sampler input was 276.2, 354.1 and 321.7 mV (model 274.2, 351.0 and 331.9 mV), and at 10 uApp
155.7 mV against the model's 160.6 mV (3.19 %, row model_agreement_10ua). On the supply network the analog rails
rippled 0.33 to 0.55 mV (vdd_fe) and 2.3 to 3.0 mV (vdd_ck) over the corners and temperatures, and vss_fe and
vss_ck moved 4.4 to 5.0 mV against the bench's reference. The logic's own rails, which feed no analog circuit,
rippled 75 to 125 mV and its ground moved 46 to 70 mV, because its 14 mA is drawn in pulses at the word clock
through 1 nH; the analog rows leave them out (`doc/notes.rst`, "The logic's rails and the lane's grounds").

The supply bench drives every supply and ground pin and the package ground in turn, with the samplers clocked by
the slice's own interpolators in a transient of eight tones. The package ground's case misses 200 uA/V
everywhere (339 to 347 uA/V at tt, 907 to 1013 at fast and slow), and at slow the front end's and the clock
path's pins reach 258 to 277 uA/V through the same path, the chip moving against the package. The dummy input's
source matches the photodiode and trace at 1 MHz within 1 % at tt, but the kit's MIM moves 13 % and its poly
20 % over the corners while the photodiode and trace do not, which leaves a floor near 345 uA/V at 2 GHz. The
attempts are in `doc/notes.rst` ("Photodiode return and the dummy's source", "Supply bench") and the row is
pending.

The model's error counts prove a rate of no lower than about 3e-6, so the sensitivity is an estimate, made by
the lane at every corner and at -40 and 85 C. At the lane's code and trims the model's noise-free samples over
two PRBS7 periods are given Gaussian noise (the front end's output noise over its band, 4.9 to 7.5 GHz, and
0.5 mV at the sampler) and the stated jitter through the waveform's slope. The rate is averaged over +-2 codes
of CDR dither, every threshold moves by 12 mV of residual offset after trim (the sampler_offset row's limit) to
the worse side, and the interference that the lane's own supply and ground pins put on the LA output at the
sampling instants comes off every margin (0.29 to 1.15 uA referred to the input, nearly all through vss_fe).
The rate reaches 1e-12 at 13.42 to 17.44 uApp at five of the six points and at 22.12 uApp at fast, 85 C, where
noise alone gives 18.19 uApp: the fast corner's output noise reaches 7.2 GHz, 1.31 uA in the band that the
sampler sees against 0.98 uA to 2 GHz. Three attempts at the interference did not bring it under 20 uApp, and
a fixed pole that narrows the fast corner's band costs the slow corner its bandwidth row, so the row is pending
(`doc/notes.rst`, "Sensitivity over temperature"). The sampler_time bench times the
sampler from 20 down to 0.2 mV, and the model counts a decision that comes after its deadline as a wrong bit or
vote. No data decision came late in the model runs, with an estimated rate below 2e-24, and 0 to 498 edge
decisions in 2 x 10^6 bits did, worst at slow.

![Bathtub](doc/img/bathtub.png)

The TIA's run has no DRC error in the kit's KLayout deck or in Magic's full rules (the sign-off's DRC does not
catch licon.15, the nitride cut round poly contacts, which tests/test_layout.py checks), an LVS match by Magic
and Netgen, and the row tia_bandwidth on the extracted netlist at every corner and at -40 and 85 C, on a cell of
3,795 um2 now that the dummy's matching capacitance lives in pd_match. Four faults are planted, and the
sign-off requires each to fail its own check: the layout fault `tests/faults/tia_leg_via.patch` LVS, the logic
fault `tests/faults/cdr_vote_sense.patch` the logic bench, a crossed LA stage
(`tests/faults/la_crossed_stage.patch`) the transimpedance row, and a sampler input pair drawn at the wrong
width (`tests/faults/sampler_pair_width.patch`) the model row model_bits, because the model's calibration can
no longer trim the offset and the training code gives up.

The ESD row judges every protection diode with the kit's own ESD-diode resistance (1.11 ohm for 408 um of
perimeter from its _esd diode models, scaled by perimeter). The pad's second stage, about 10 ohm of poly with
small diodes at the TIA's input on both inputs, holds every gate on the input node to 3.74 to 3.81 V, and the
bench also zaps pd_bias, dummy_return, quiet_ground and the clock path's and the logic's supply pins. The stage
costs 0.08 GHz of bandwidth at slow, 85 C.

Budgets of the plan that stay unmet, after three recorded attempts each or shown out of reach, are listed in
`signoff/pending` with their best figures: the clock buffer's delay at slow (275 ps against 150), the offset
loop amplifier's offset (3.24 mV sigma against 0.5), the noise design target (0.88 to 0.98 uA against 0.9 at
85 C), the offset loop's settle time at 500 uApp (9.8 to 16.6 us against 2), the pad capacitance over the
corners (169 to 220 fF against 200 fF +-10 %), the sampler trim's reach and step (+46.9 to -50.0 mV in 1.62 to
1.68 mV steps against +-50 mV in 1.6 mV steps, which a linear 6-bit trim cannot both meet). The attempts are
in `doc/notes.rst`.

`make test` prints its own CPU time at its end. The clean-clone run of 06bffba, with nothing else on the
machine, took 174.0 CPU-minutes and 25.2 minutes on 8 cores, within the 180 CPU-minutes and about 30 minutes
that the project allows; the second run of 3fec643 took 170.0 and 25.4, and the run of 1df5167 169.6 and 24.7. An earlier run of 3fec643 took 199.6
CPU-minutes and 28 minutes with the same benches and figures, its unchanged supply bench 15 to 19 % slower than in
the other runs, so the machine's own speed moves the figure by more than the budget's margin. The lane runs at ten points (the three corners, each also at -40 and 85 C for the
ripple and sensitivity rows, and 10 uApp at tt), and signoff runs it twice at slow, 85 C and at fast, -40 C,
once for the corner and once for those rows' temperatures. Every bench simulates its own block decks. The flow
places one free site beside every cell, which took it from 35.1 to 22.9 CPU-minutes in the runs of the notes
("Flow run time"). The clean-clone run of 885189c before this work took 189.5 CPU-minutes and 28.1 minutes.
The clean-clone run of 8273b98, whose tree differs from 06bffba's in documents alone, took 323.7 CPU-minutes
and 47.7 minutes with nothing else on the machine: its flow made the same routed block in 47.6 CPU-minutes
against 22.9, and the supply bench and the lane ran 1.7 and 1.8 times as long as in the earlier runs, so that
run measured a slower machine and is over the budget (notes, "CI's time").
pytest runs beside the sign-off.

The plots in `doc/img/`: `channel_loss.png`, `frontend.png`,
`la_eye.png`, `lane_eye.png`, `training.png` (the model's bring-up at tt and +300 ppm), `eye_scan.png` (the
training code's scanned bathtub at tt), `bathtub.png` (the scan's bursts and the lane's error estimate at tt),
`jtol.png` (the model's jitter tolerance from `make jtol`) and `tia_layout.png` (the GDS that `make layout`
writes). `make plots` made them from the clean-clone run of 1df5167, except `jtol.png`, which `make jtol`
made at 497d81d, before the work on the photodiode's return, the protection and the logic's rails, and which
was not made again.

![Eye scan](doc/img/eye_scan.png)

## TIA layout

![TIA layout](doc/img/tia_layout.png)

`layout/tia.py` draws the TIA from the kit's layers with klayout.db, because the kit's KLayout PCells are not
usable here. The signal side lies left of the axis and the dummy side is its mirror image. From the bottom,
the rows are the vss strap with the reference hold capacitor, the reference PMOS pair, the control sinks, the
sink legs in two rows, the sink transistors, the boosters MB, the common-gate devices M1, and the loads RB and
RD under the vdd strap. M1 is common-centroid about the axis and MB runs in A B B A order, both with their
fingers contacted at both ends. Every row ends in shorted dummies. One ptap ring tied to vss encloses the sinks,
MB and M1 of both sides, and a second one runs round the cell. The boosters' and loads' currents run on met3
with 6 to 12 via2 at each transition, at most 44 % of the kit's current limits at fast, 85 C (table in
`doc/notes.rst`). Each input is a met4 spine over field oxide. The ports are labelled on metal: `in`, `dummy`
and `outp`, `outn` on met4, `vdd` and `vss` on the straps, and `ctlp`, `ctln` and `vbn` on met2. The GDS is
built by `make layout` into `build/layout/` and is never committed.

signoff runs no antenna rules on the TIA. Counted layer by layer on the GDS, the worst ratio of metal area to
connected gate area is 2.1 (vbn's met2 bus on MR1) against the kit's 400, poly reaches 1.3 against 50, and
Magic's antennacheck on the same GDS reports no violation. The routes that the parent adds to `in`, `dummy`,
`ctlp`, `ctln` and `vbn` are not counted.

## Use

The project needs the sign-off command `signoff` on the PATH, next to ngspice, Icarus Verilog, Verilator, gcc,
KLayout, Magic, Netgen, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and Python 3 with NumPy,
Matplotlib, pytest and the klayout module. The Makefile
installs the Python packages and, where missing, ngspice, Icarus, Verilator, gcc and KLayout from Debian.

    make lane     # block measurements, the model's hand-off, then the whole transistor lane at the typical corner
    make test     # everything CI runs: unit tests, then signoff run on signoff/tia.toml and signoff/klarit.toml

Only a run whose last line is `SIGNOFF PASS` is signed off. A run whose only failures are listed in
`signoff/pending` ends in `SIGNOFF OPEN`. `make test` prints `signoff/pending`, which holds the plan's
unmet budgets, the supply_rejection and sensitivity rows and the parts not built yet (the VCSEL driver slice and the drawn LA and
sampler), before the sign-off run, and its own CPU time at the end. `make layout` writes the TIA's GDS, and `make extract`
its extracted netlist for the block measurements that `make params` runs outside signoff. Longer sweeps are
make targets outside CI: `make crossed` runs each block's shortest bench at the crossed corners, `make logic`
the logic bench alone, `make flow` the logic's OpenROAD flow alone (about 23 CPU-minutes on 4 cores), `make
loop-offset` the offset loop amplifier's mismatch bench, `make jtol` the model's jitter tolerance at tt, `make
area` the slice's area by block and `make logic-power` the routed logic's power from a gate-level run in TRACK.

## Logic

The logic under `rtl/` runs on clk_word (125 MHz) except the gearbox, which captures the deserialiser's words
on the falling edge of clk_div, because they change just after its rising edge. The sequencer goes through
SETTLE (offset loop in fast-acquire), CALIBRATE (samplers isolated and tied to the common-mode replica, loop
held, a successive search of each trim on the density of ones), ACQUIRE and TRACK, with a time-out and a
failure state for each and up to three retries. A retry or a soft reset clears only the CDR's accumulator,
integrator and target, so the applied code slews back one step per word. The CDR takes Alexander votes over 16
data and 16 edge bits a word into a proportional path and an integrator, and a phase accumulator of 6 code
bits and 10 fraction bits. The PRBS7 checker synchronises on the data and then compares against a free-running
reference, so one bit error counts once.

Lock needs an open eye as well as balanced votes. Over each lock window the CDR counts the edge samples that
fall between two equal data bits and those of them that differ from the data, near none in lock and near half
on noise, and a window is good only when at most 1 in 16 differ (LOCK_QUAL). Lock is cleared by a bad window
or after 32 words without a transition, and the sequencer then leaves TRACK for ACQUIRE and counts the loss.
The training code reads STATUS throughout the count and relocks. Every window and time-out ends once its count
reaches or passes its last value, so a shorter value written during a window cannot let the count wrap. Read
data on the APB port is registered at the end of the setup phase.

`flow/run.sh` takes rx_logic through the stock OpenROAD flow on sky130hd (`flow/config.mk`,
`flow/constraint.sdc`) to a routed block in its run folder, with the slow (ss, 1.60 V, 100 C) and fast (ff,
1.95 V, -40 C) libraries, which bound the slice's own corners. The SDC holds clk_div at 250 MHz and clk_word as
its divide-by-2, takes the deserialiser bench's earliest (0.040 ns, fast) and latest (0.133 ns, slow) word
change after clk_div rises as the rxd and rxe input delays, times APB from flops of the same library on
clk_word, and derates every cell and net by 5 % at both corners. The routed database is then timed by OpenSTA one
corner at a time, and `tools/flow_report.py` prints the violations and the worst slacks.

The register map, the ports and the operating conditions are in the datasheet (`doc/datasheet.rst`).

## Model and training code

The real-number model under `model/` has one module per block and the channel. It steps one word at a time and
computes the LA output at the exact sampling instants from the front end's measured pulse response, a tanh
with the LA's fitted swing, the offset loop's corner and fast-acquire gain, each sampler's offset, trim step
and decision time, the 64-code phase table measured after clkbuf, the bench clock's frequency offset and
jitter, and the clock-path delay against supply and temperature. Each sampler takes its decision time
against input level from the sampler_time bench at the corner, and a decision later than 30 ps before the
earlier of its clock's fall and its retiming edge keeps the SR latch's last value, so the model counts late
data decisions as bit errors and late edge decisions as wrong votes, and prints an estimate of both rates. It delivers each 8-bit load at the clk_div
edge with the samples that the transistor deserialiser holds then, through the real RTL gearbox. Its parameters
are measured by `tools/block_params.py` at the corner of each run. It assumes the following, stated once in
`model/assumptions.svh`:

| Source | Assumed |
|---|---|
| Bench clock random jitter | 1 ps rms per edge |
| Photocurrent edge random jitter | 2 ps rms |
| Sampler input noise | 0.5 mV rms |
| Front-end noise | the LA output noise of the corner's .noise, from 100 kHz to where its density above 100 MHz has fallen 20 dB (6.0, 4.8 and 7.5 GHz at tt, slow and fast) |
| Supply-induced clock jitter | the clock path's delay per volt times 10 mVpp of vdd_ck ripple, the most that the supply_ripple row allows (0.55 to 0.98 ps rms), in quadrature with the bench clock's |
| Raw sampler offset (drawn runs) | 5.6 mV sigma |
| Offset-loop amplifier offset (drawn runs) | 3.24 mV sigma |

The C training code under `fw/` runs on its own stack and is resumed by a DPI call at every word clock under
Verilator, so register accesses read as plain calls. It sets the time-outs and gains, starts the sequencer,
retries a failed calibration once with a longer count before giving up, and after lock picks the tracking
gains from the integrator's mean. It then scans the eye in bursts: before each burst the integrator is loaded
with its mean over a whole 256-word window, both vote inputs are frozen while the integrator's value keeps
moving the code, the code slews to the point, and errors are counted over 128 words in SCAN_ERRORS before the
code slews back and the loop relocks. The 10^6-bit count starts after the scan, and the model ramps the
temperature across it and steps the supply by 5 % once 45 % of its bits are counted, failing if the step meets
a word that is not counted. During the count the code
re-picks the gains when the integrator's mean moves into another tier, and rescans around the last edges every
16,384 words while the model moves supply and temperature. Because pi_e is exactly code + 16, the running loop
holds the data samplers 16 codes from the crossing, so the scanned centre can only move a static code, the one
handed to the transistor lane, and it does so where the model's noise-free eye gives more margin there.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; `rx_slice.sp`, `la.sp` and `deser.sp` are the parents, `channel.sp` the bench's channel model |
| benches/ | ngspice decks of the block benches; `blocks/` holds the decks that measure the model's parameters, `standin/` the behavioural stand-ins the lane was first closed on |
| rtl/ | synthesisable SystemVerilog of the logic, top `rx_logic` |
| model/ | the real-number model, its Verilator bench with the training code (`model_tb.sv`) and the eye bench |
| fw/ | the C training code and its DPI binding |
| tools/ | the model and lane command, block measurements, the error estimate, logic and reset benches, jitter tolerance, the flow's report reader, measurement, stimulus and plot scripts |
| tests/ | pytest tests; `cases/` holds generated inputs, `logic/` and `reset/` the Icarus benches, `faults/` the planted bugs |
| layout/ | the TIA's layout script |
| flow/ | the logic's OpenROAD flow script, its settings and constraints |
| signoff/ | the configurations of the slice and the TIA, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review table and plots |
