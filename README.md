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

RESULTS_TABLE

## Use

The project needs the sign-off command `signoff` on the PATH, next to ngspice, Icarus Verilog and Python 3 with
NumPy, Matplotlib and pytest. The Makefile installs the Python packages and, where missing, ngspice and Icarus
from Debian.

    make lane     # the whole transistor lane at the typical corner, printing errors, bits and energy
    make test     # everything CI runs: unit tests, then signoff run on signoff/klarit.toml

Only a run whose last line is `SIGNOFF PASS` is signed off. While rows of the specification are still open, the
run ends in `SIGNOFF OPEN` and lists them from `signoff/pending`.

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
