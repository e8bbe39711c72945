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
bench of the lane simulates the netlist extracted from it.

```
 photodiode  bond   package   ESD pad                        offset_loop (gm-C, res_high_po + cap_mim_m3_1)
 0.7 A/W    wire    trace     200 fF    +------------------------------------------------+
 0.25 pF ---(L)---[RLGC]---+--[pad_esd]--+--> tia (RGC) ==> la (6 x la_stage) ==> sampler x4 --> deser --> rxd, rxe
                                          dummy cap --> tia (dummy side)       ^d0 ^d1 ^e0 ^e1        clk_div, clk_word
 bench I,Q 1 GHz ==> pi_d (code)    ==> clkbuf ==> ck_i, ck_ib -----------------+----+   |   |              |
                 ==> pi_e (code+16) ==> clkbuf ==> ck_q, ck_qb ---------------------------+---+              v
 bench iref ----> bias (constant-gm core on res_high_po for TIA and LA, mirrors for the rest)    rx_logic: gearbox, cdr,
                                                                                                  pi_decode, offset_cal,
   th[15:0], si, sq, trims, cal, hold, fast  <------------------------------------------------   seq, prbs7_check, regs
                                                                                                        ^ APB
                                                                                                  fw (C training code)
```

## Results

Every figure below comes from one sign-off run, `make test`, which runs `signoff run signoff/tia.toml` (report
in `build/signoff/tia/`) and `signoff run signoff/klarit.toml` (report in `build/signoff/klarit/`). The TIA is
simulated from the netlist that Magic extracts from its layout, with wiring capacitance, in every bench of both
runs. The other blocks are schematic netlists with junction areas and estimated wire loads, so signoff marks
the rows of the lane and front end "met on the schematic" and names those blocks in its notes, and the TIA is
not among them. Rows on the model say so. The lane is a transient of the whole transistor slice from the
photodiode to the deserialiser, so its bit counts prove no low error rate, and ngspice's devices are silent in
transient. Its interpolator code and trims are handed over by the logic and the training code running on the
model at the same corner.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| PRBS7 errors, 20 uApp, typical (prbs_tt) | 0 | 0 in 272 bits | tt | lane, extracted TIA, code and trims from the model |
| PRBS7 errors, 20 uApp, every corner (prbs) | 0 | 0 in 272, 272 and 280 bits | tt, slow, fast | lane, extracted TIA |
| Bits compared (prbs_bits) | at least 254 | 272 to 280 | every corner | lane, extracted TIA |
| Energy per bit (energy) | at most 40 pJ/bit | 13.37 pJ/bit (11.51 slow, 15.62 fast) | tt | lane, extracted TIA |
| PRBS7 errors at 10 uApp, stretch (prbs_10ua) | 0 | 0 in 272 bits | tt | lane, extracted TIA |
| Model eye height against the lane (model_agreement) | at most 20 % | 3.6 % worst (1.1 tt, 1.5 slow, 0.08 at 10 uApp) | fast | model eye bench against the lane, extracted TIA |
| Mean LA output over the lead, project row (lead_offset) | at most 5 mV | 0.106 mV worst | slow | lane, extracted TIA |
| Eye height at the sampler input | none | 277.4 mV (356.4 slow, 320.2 fast, 160.9 at 10 uApp) | tt | lane, extracted TIA; model 274.3, 351.1, 331.7 and 160.8 mV |
| Model errors at +-300 ppm, supply step, -40 to 85 C drift (model_errors) | 0 | 0 in 2,000,192 bits | every corner | model estimate, assumed jitter and noise below |
| Bits checked in the model run (model_bits) | at least 10^6 | 2,000,192 | every corner | model |
| Reset to lock, stretch (lock_time) | at most 20 us | 6.59 us | every corner | model with the training code |
| Logic bench failures (logic_bench) | 0 | 0 in 155 checks, 1 listed miss | RTL | Icarus, logic around the model at tt |
| Outputs unknown after reset (logic_reset) | 0 | 0 | RTL | Icarus |
| Package trace loss at 1 GHz (channel_loss) | 1.95 to 2.05 dB | 2.00 dB | tt | channel model |
| Photodiode to sampler input (transimpedance) | at least 72 dBOhm | 82.1 dBOhm worst, up to 90.8 | fast, 85 C | frontend, extracted TIA |
| -3 dB bandwidth (bandwidth) | at least 1.3 GHz | 1.54 GHz worst, up to 2.71 | slow, 85 C | frontend, extracted TIA |
| Input-referred noise (noise) | at most 1.2 uA | 0.990 uA worst | fast, 85 C | frontend, extracted TIA |
| TIA alone, -3 dB bandwidth (tia_bandwidth) | at least 1.8 GHz | 2.13 GHz worst, up to 3.87 | slow, 85 C | tia bench, extracted TIA (signoff/tia.toml) |
| LA eye width at 500 uApp (la_eye) | at least 0.6 UI | 0.969 UI worst | slow, -40 C | la_eye, extracted TIA |
| Sampler offset after trim (sampler_offset) | at most 12 mV | 7.34 mV worst of 90 samples | fast | schematic, mismatch |
| Sampler offset before trim, stretch (sampler_offset_raw) | none | 13.9 mV worst of 90 samples | every corner | schematic, mismatch |
| Interpolator codes per period (pi_codes) | 64 | 64 | every corner and temperature | schematic pi |
| Backward interpolator steps (pi_monotonic) | 0 | 0 | every corner and temperature | schematic pi |
| Interpolator INL at the clkbuf output (pi_inl) | at most 40 ps | 23.9 ps worst | fast, -40 C | schematic pi |
| Flow violations and slack | see the specification | not built yet | | pending |

The project adds four more rows of its own. Edge samples between equal data bits differ from them in 0 of 135
to 141 at every corner (edge_samples, lane), which shows the retimed edge stream. The deserialiser bench passes
its streams with 0 errors at every corner (deser_words), with a flip-flop clock to q of 166.9 ps and a divider
clock to q of 171.1 ps at slow, against 200 ps (dff_clock_to_q, div2_clock_to_q). The model handed codes 12, 11
and 14 to the lane at tt, slow and fast, with trims of 0 or -1, and predicted 15 codes of margin on the
smaller side at each. The logic bench's listed miss is a calibration-failure case at 80 mV, which lies inside
the trim reach of about 81 mV at tt, so calibration succeeds there; a second case 20 mV beyond the reach ends in
FAIL_CAL as it must.

The TIA's own run (`signoff/tia.toml`) ends in `SIGNOFF PASS`: no DRC error in the kit's KLayout deck or in
Magic's full rules, an LVS match by Magic and Netgen, the row tia_bandwidth on the extracted netlist at every
corner and at -40 and 85 C, and the layout fault `tests/faults/tia_leg_via.patch` caught by LVS. The cell is
5,793 um2.

A clean-clone `make test` of this work took 71.3 and 84.0 CPU-minutes in two runs (user and system of every
process, printed at its end), about 16 minutes each on 8 cores, and the TIA's own run adds about 25
CPU-seconds. The logic's flow, the eye scan and drift tracking, the datasheet, the circuit faults and the plan's
unmet budgets are open in `signoff/pending`. The plots in `doc/img/` are made by `make plots` from the same
run: `channel_loss.png`, `frontend.png`, `la_eye.png`, `lane_eye.png`, `training.png` (the model's bring-up at
tt and +300 ppm) and `tia_layout.png` (the GDS that `make layout` writes).

## TIA layout

![TIA layout](doc/img/tia_layout.png)

`layout/tia.py` draws the TIA from the kit's layers with klayout.db, because the kit's KLayout PCells are not
usable here. The signal side lies left of the axis and the dummy side is its mirror image. From the bottom,
the rows are the vss strap with the reference hold capacitor, the reference PMOS pair, the control sinks, the
sink legs in two rows, the sink transistors, the boosters MB, the common-gate devices M1, and the loads RB and
RD under the vdd strap. M1 and MB alternate unit by unit between the sides, with shorted dummies at the row
ends, and the loads of both sides sit side by side about the axis. The reference devices (MR1, MR4, RR, the
PMOS pair) stand on the axis among the devices they mirror. Each input is a met4 spine over field oxide, and
the dummy MIM is reached from its spine by the same met4 stub that takes the signal spine to the `in` port at
the left edge. The ports are labelled on metal: `in` and `outp`, `outn` on met4, `vdd` and `vss` on the
straps, and `ctlp`, `ctln` and `vbn` on met2. The GDS is built by `make layout` into `build/layout/` and is
never committed.

## Use

The project needs the sign-off command `signoff` on the PATH, next to ngspice, Icarus Verilog, Verilator, gcc,
KLayout, Magic and Netgen, and Python 3 with NumPy, Matplotlib, pytest and the klayout module. The Makefile
installs the Python packages and, where missing, ngspice, Icarus, Verilator, gcc and KLayout from Debian.

    make lane     # block measurements, the model's hand-off, then the whole transistor lane at the typical corner
    make test     # everything CI runs: unit tests, then signoff run on signoff/tia.toml and signoff/klarit.toml

Only a run whose last line is `SIGNOFF PASS` is signed off. While rows of the specification are still open, the
run ends in `SIGNOFF OPEN`. `make test` prints `signoff/pending`, the list of open rows and parts not built yet,
before the sign-off run, and its own CPU time at the end. `make layout` writes the TIA's GDS, and `make extract`
its extracted netlist for the block measurements that `make params` runs outside signoff. Longer sweeps are
make targets outside CI: `make crossed` runs each block's shortest bench at the crossed corners, `make logic`
the logic bench alone.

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

| Address | Register | Access | Fields |
|---|---|---|---|
| 0x00 | ID | RO | 0x4B4C0001 |
| 0x04 | CTRL | RW | [0] start, [1] soft_reset (self-clearing), [2] retry_en, [3] override_en, [4] freeze, [5] load_mean (self-clearing), [6] count_clear (self-clearing), [7] manual_trim |
| 0x08 | STATUS | RO | [3:0] state, [4] lock, [5] cal_done, [6] cal_fail, [11:8] cal_fail_mask {e1, e0, d1, d0}, [12] prbs_sync, [15:13] retries |
| 0x0C | GAINS | RW | [7:0] kp, [15:8] ki, in 2^-10 code; reset 128 and 4 |
| 0x10 | OVERRIDE | RW | [5:0] code target while override_en |
| 0x14 | SCAN | RW | [5:0] signed scan offset added after the accumulator |
| 0x18 | TRIM | RW | [5:0] d0, [13:8] d1, [21:16] e0, [29:24] e1, two's complement; reads the applied trims, a write loads them |
| 0x1C | T_SETTLE | RW | [15:0] settle time-out in words, reset 2000 |
| 0x20 | T_CAL | RW | [15:0] calibration time-out in words, reset 4000 |
| 0x24 | T_ACQ | RW | [15:0] acquisition time-out in words, reset 4000 |
| 0x28 | ERRORS | RO | PRBS7 bit errors since sync or count_clear, saturating |
| 0x2C | BITS | RO | bits compared since sync or count_clear, saturating |
| 0x30 | CODE | RO | [5:0] applied code, [13:8] target |
| 0x34 | INTEG | RO | integrator, 14 bits signed, sign-extended |
| 0x38 | LOCK_CFG | RW | [7:0] threshold, [11:8] log2 of the window in words; reset 32 and 7 |
| 0x3C | CAL_CFG | RW | [11:0] words counted per trial, [19:12] words waited after a trim change; reset 32 and 8 |
| 0x40 | SETTLE_CFG | RW | [11:0] density window in words, [23:12] allowed distance of each sampler's ones from half; reset 64 and 48 |
| 0x44 | SCAN_ERRORS | RO | [15:0] errors counted while freeze is set |
| 0x48 | MEAN | RO | integrator mean over the last whole 256-word block, 14 bits signed |

Sequencer states are 0 IDLE, 1 SETTLE, 2 CALIBRATE, 3 ACQUIRE, 4 TRACK, 9 FAIL_SETTLE, 10 FAIL_CAL and
11 FAIL_ACQUIRE.

## Model and training code

The real-number model under `model/` has one module per block and the channel. It steps one word at a time and
computes the LA output at the exact sampling instants from the front end's measured pulse response, a tanh
with the LA's fitted swing, the offset loop's corner and fast-acquire gain, each sampler's offset, trim step
and decision time, the 64-code phase table measured after clkbuf, the bench clock's frequency offset and
jitter, and the clock-path delay against supply and temperature. It delivers each 8-bit load at the clk_div
edge with the samples that the transistor deserialiser holds then, through the real RTL gearbox. Its parameters
are measured by `tools/block_params.py` at the corner of each run. It assumes the following, stated once in
`model/assumptions.svh`:

| Source | Assumed |
|---|---|
| Bench clock random jitter | 1 ps rms per edge |
| Photocurrent edge random jitter | 2 ps rms |
| Sampler input noise | 0.5 mV rms |
| Front-end noise | the LA output noise of the corner's .noise, integrated to 2 GHz |
| Raw sampler offset (drawn runs) | 5.6 mV sigma |
| Offset-loop amplifier offset (drawn runs) | 7.2 mV sigma |

The C training code under `fw/` runs on its own stack and is resumed by a DPI call at every word clock under
Verilator, so register accesses read as plain calls. It sets the time-outs and gains, starts the sequencer,
retries a failed calibration once with a longer count before giving up, and after lock picks the tracking
gains from the integrator's mean. The eye scan and drift tracking are hooks that do nothing yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; `rx_slice.sp`, `la.sp` and `deser.sp` are the parents, `channel.sp` the bench's channel model |
| benches/ | ngspice decks of the block benches; `standin/` holds the behavioural stand-ins the lane was first closed on |
| rtl/ | synthesisable SystemVerilog of the logic, top `rx_logic` |
| model/ | the real-number model, its Verilator bench with the training code (`model_tb.sv`) and the eye bench |
| fw/ | the C training code and its DPI binding |
| tools/ | the model and lane command, block measurements, logic and reset benches, measurement, stimulus and plot scripts |
| tests/ | pytest tests; `cases/` holds generated inputs, `logic/` and `reset/` the Icarus benches, `faults/` the planted bugs |
| layout/ | the TIA's layout script |
| signoff/ | the configurations of the slice and the TIA, the locked limits and the pending list |
| doc/ | design notes, the design review table and plots |
