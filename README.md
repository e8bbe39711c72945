# klarit

klarit is a 2 Gb/s NRZ optical receiver slice on SKY130 at 1.8 V. It takes a photodiode at its pad to
deserialised data and edge words at 250 MHz. The front end is a regulated common-gate TIA whose input device is
held by a local booster loop (gmB·RB), so the input resistance is divided by 1 + gmB·RB and the photodiode,
package and pad capacitance no longer set the bandwidth. A matched dummy side makes it pseudo-differential. Six
resistively loaded CML stages with an integrating DC-offset loop follow, then four StrongARM samplers with SR
latches on half-rate I and Q clocks from two current-mode phase interpolators, and transistor flops that
deserialise to 8 data and 8 edge bits. Every block of the data path is a hand-written SPICE subcircuit on the
kit's devices under `spice/`.

```
 photodiode  bond   package   ESD pad                        offset_loop (gm-C, res_high_po + cap_mim_m3_1)
 0.7 A/W    wire    trace     200 fF    +------------------------------------------------+
 0.25 pF ---(L)---[RLGC]---+--[pad_esd]--+--> tia (RGC) ==> la (6 x la_stage) ==> sampler x4 --> deser --> rxd[7:0]
                                          dummy cap --> tia (dummy side)       ^d0 ^d1 ^e0 ^e1        rxe[7:0]
 bench I,Q 1 GHz ==> pi_d (code)    ==> clkbuf ==> ck_i, ck_ib -----------------+----+   |   |        clk_div
                 ==> pi_e (code+16) ==> clkbuf ==> ck_q, ck_qb ---------------------------+---+        clk_word
 bench iref ----> bias (constant-gm core on res_high_po for TIA and LA, mirrors for the rest)
```

## Results

Every figure below comes from one sign-off run, `make test` (`signoff run signoff/klarit.toml`, report in
`build/signoff/klarit/`), on the schematic netlists with junction areas and estimated wire loads. No figure comes
from a layout yet, and the real-number model is not built yet. The lane is a transient of the whole transistor
slice from the photodiode to the deserialiser, so its bit counts prove no low error rate, and ngspice's devices
are silent in transient.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| PRBS7 errors, 20 uApp, typical (prbs_tt) | 0 | 0 in 272 bits | tt | schematic lane |
| PRBS7 errors, 20 uApp, every corner (prbs) | 0 | 0 in 272 bits at each | tt, slow, fast | schematic lane (TIA not yet extracted) |
| Bits compared (prbs_bits) | at least 254 | 272 | every corner | schematic lane |
| Energy per bit (energy) | at most 40 pJ/bit | 13.37 pJ/bit (11.50 slow, 15.59 fast) | tt | schematic lane |
| PRBS7 errors at 10 uApp, stretch (prbs_10ua) | 0 | 0 in 272 bits | tt | schematic lane |
| Eye height at the sampler input | none | 245 mV (130 mV at 10 uApp) | tt | schematic lane |
| Package trace loss at 1 GHz (channel_loss) | 1.95 to 2.05 dB | 2.00 dB | tt | channel model |
| Photodiode to sampler input (transimpedance) | at least 72 dBOhm | 82.1 dBOhm worst, up to 90.8 | fast, 85 C | schematic frontend |
| -3 dB bandwidth (bandwidth) | at least 1.3 GHz | 1.62 GHz worst, up to 2.89 | slow, 85 C | schematic frontend |
| Input-referred noise (noise) | at most 1.2 uA | 0.965 uA worst | fast, 85 C | schematic frontend |
| LA eye width at 500 uApp (la_eye) | at least 0.6 UI | 0.975 UI worst | slow, -40 C | schematic la_eye |
| Sampler offset after trim (sampler_offset) | at most 12 mV | 7.29 mV worst of 90 samples | fast | schematic, mismatch |
| Sampler offset before trim, stretch (sampler_offset_raw) | none | 14.0 mV worst of 90 samples | every corner | schematic, mismatch |
| Interpolator codes per period (pi_codes) | 64 | 64 | every corner and temperature | schematic pi |
| Backward interpolator steps (pi_monotonic) | 0 | 0 | every corner and temperature | schematic pi |
| Interpolator INL at the clkbuf output (pi_inl) | at most 40 ps | 23.9 ps worst | fast, -40 C | schematic pi |
| Model errors, bits, lock time, eye agreement | see the specification | not built yet | | pending |
| Logic bench, reset test, flow violations and slack | see the specification | not built yet | | pending |

The project adds four rows of its own. Edge samples between equal data bits differ from them in 0 of 135 at
every corner (edge_samples, lane), which shows the retimed edge stream. The deserialiser bench passes its
streams with 0 errors at every corner (deser_words), with a flip-flop clock to q of 166.9 ps and a divider
clock to q of 171.1 ps at slow, against 200 ps (dff_clock_to_q, div2_clock_to_q).

Plots in `doc/img/` are made by the scripts in `tools/` from the same run: `channel_loss.png`,
`frontend.png`, `la_eye.png` and `lane_eye.png`.

## Use

The project needs the sign-off command `signoff` on the PATH, next to ngspice, Icarus Verilog and Python 3 with
NumPy, Matplotlib and pytest. The Makefile installs the Python packages and, where missing, ngspice and Icarus
from Debian.

    make lane     # the whole transistor lane at the typical corner, printing errors, bits and energy
    make test     # everything CI runs: unit tests, then signoff run on signoff/klarit.toml

Only a run whose last line is `SIGNOFF PASS` is signed off. While rows of the specification are still open, the
run ends in `SIGNOFF OPEN`. `make test` prints `signoff/pending`, the list of open rows and parts not built yet,
before the sign-off run.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; `rx_slice.sp`, `la.sp` and `deser.sp` are the parents, `channel.sp` the bench's channel model |
| benches/ | ngspice decks of the block benches; `standin/` holds the behavioural stand-ins the lane was first closed on |
| rtl/ | synthesisable SystemVerilog (`pi_decode`) |
| tools/ | the lane command, measurement code, stimulus and plot scripts |
| tests/ | pytest tests of the measurement code, the channel and the decoder; `cases/` holds generated inputs |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table and plots |
