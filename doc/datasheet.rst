klarit receiver slice
=====================

klarit is a 2 Gb/s NRZ optical receiver slice on SKY130 at 1.8 V. It takes the photodiode at its pad to a
16-bit word at 125 MHz, and it trains itself: after reset the logic settles the offset loop, calibrates the
four samplers, locks the clock recovery and counts PRBS7 errors, driven by C training code through an APB
register block.

The front end is a regulated common-gate TIA whose input device is held by a local booster loop, so the
photodiode, package and pad capacitance no longer set the bandwidth. A dummy side makes it pseudo-differential.
Its source capacitance matches the signal input's, and each share returns where the signal's does, by pads and
bond wires of its own: the photodiode's share to the photodiode's land, the trace's to a quiet-ground pin
beside the trace's return. Six resistively loaded CML stages follow,
with an integrating DC-offset loop that takes the mean photocurrent out at the TIA input through a current sink.
Four StrongARM samplers with SR latches take data and edge on half-rate I and Q clocks from two current-mode
interpolators that share one 6-bit code, the edge interpolator exactly 16 codes ahead. Transistor flops and a
divider retime the four 1 Gb/s streams and deserialise them to 8 data and 8 edge bits at 250 MHz, and the logic
gears them up to the word. A bang-bang CDR with a second-order digital filter closes the loop through the code.

Block diagram
-------------

::

   photodiode  bond   package   ESD pad                       offset_loop (gm-C, res_high_po + cap_mim_m3_1)
   0.7 A/W    wire    trace     200 fF    +------------------------------------------------+
   0.25 pF ---(L)---[RLGC]---+--[pad_esd]--+--> tia (RGC) ==> la (6 x la_stage) ==> sampler x4 --> deser --> word_buffer --> rxd, rxe
   (cathode on the land, biased from pd_bias)      pd_match --[pad_esd]--> tia (dummy side)    clk_div, clk_word
   (returns: dummy_return to the land, quiet_ground to the package ground)
   bench I,Q 1 GHz ==> pi_d (code)    ==> clkbuf ==> ck_i, ck_ib -----------------+----+   |   |              |
                   ==> pi_e (code+16) ==> clkbuf ==> ck_q, ck_qb ---------------------------+---+              v
   bench iref ----> bias (constant-gm core on res_high_po for TIA and LA, mirrors for the rest)    rx_logic: gearbox, cdr,
                                                                                                    pi_decode, offset_cal,
     th[15:0], si, sq, trims, cal, hold, fast  <------------------------------------------------   seq, prbs7_check, regs
                                                                                                          ^ APB
                                                                                                    training code (C)

The photodiode, bond wire and package trace are the benches' channel model and are not part of the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - Supplies vdd_fe, vdd_ck and vdd_dig
     - 1.71 to 1.89 V
     - the front end, the clock path and the logic each on its own pins, each pin behind its own bond wire
   * - Junction temperature
     - -40 to 85 C
     -
   * - Data rate
     - 2 Gb/s NRZ
     - frequency offset up to +-300 ppm against the reference clock
   * - Photocurrent
     - 20 to 500 uApp, 9 dB extinction ratio
     - 10 uApp is a stretch row at the typical corner
   * - Photodiode
     - 0.7 A/W, 0.25 pF with 20 ohm
     - through 1 nH of bond wire and a 50 ohm, 25 ps package trace with 2 dB of loss at 1 GHz
   * - Reference clock
     - 1 GHz sine, I and Q, 0.15 V peak a side (0.6 V differential peak to peak) on a 1.3 V common mode,
       through 50 ohm
     - quadrature phases, Q lagging I by 250 ps; the interpolator's INL figures hold for this reference
   * - Reference current iref
     - 50 uA
     - starts the constant-gm cell and sets the other tails

Process corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, 85 C, high R and C) and fast (ff, 1.89 V, -40 C,
low R and C), and the front-end, LA-eye and interpolator rows are also run at -40 and 85 C at each.

Ports
-----

The analog slice is the subcircuit ``rx_slice`` (``spice/rx_slice.sp``).

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - pad
     - in
     - photodiode input, behind the two stages of pad_esd
   * - ckip, ckin, ckqp, ckqn
     - in
     - 1 GHz quadrature reference clock, a sine of 0.15 V peak a side on a 1.3 V common mode through 50 ohm
       (see Operating conditions, row Reference clock)
   * - iref
     - in
     - 50 uA reference current into the bias block
   * - th[15:0], si, sq
     - in
     - interpolator thermometer lines and quadrant signs, from rx_logic
   * - trim_d0, trim_d1, trim_e0, trim_e1 [5:0]
     - in
     - sampler offset trims, sign and magnitude
   * - cal, hold, fast
     - in
     - sampler calibration switches, offset loop hold and fast-acquire
   * - rstb
     - in
     - divider reset, active low
   * - rxd[7:0], rxe[7:0]
     - out
     - data and edge bits, changing just after clk_div rises
   * - clk_div, clk_word
     - out
     - 250 MHz and 125 MHz clocks of the deserialiser and the logic
   * - vdd_fe, vss_fe
     - supply
     - front end (pad protection, TIA through its supply filter, LA, offset loop, bias), 1.8 V and ground, with
       600 pF of decoupling and a rail clamp on chip
   * - vdd_ck, vss_ck
     - supply
     - interpolators, clock buffers, samplers and deserialiser, 1.8 V and ground, with 600 pF of decoupling and a
       rail clamp on chip
   * - vdd_dig, vss_dig
     - supply
     - rx_logic and the word buffers that take the words and clocks into its domain, 1.8 V and ground, with
       1.8 nF of decoupling and a rail clamp on chip; vss_dig meets vss_ck only through the anti-parallel diodes
       of ground_tie and 3 pF of MIM
   * - pd_bias
     - out
     - bias of the photodiode's cathode land on the module, filtered on chip from vdd_fe (about 500 ohm, 20 pF);
       0.85 V of reverse bias is left at 500 uApp and 1.71 V (slow, 85 C)
   * - dummy_return
     - return
     - the dummy input's photodiode-matching capacitance (0.26 pF behind 20 ohm), bonded to the same land as the
       photodiode's cathode
   * - quiet_ground
     - return
     - the dummy input's trace-matching capacitance (0.55 pF as a two-section ladder), bonded to the package
       ground beside the trace's return

The logic is the module ``rx_logic`` (``rtl/rx_logic.sv``). Its ports toward the slice are the ones above,
plus the APB port and a few status outputs.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - rst_n
     - in
     - asynchronous reset, released through two flops in each clock domain
   * - clk_div, clk_word
     - in
     - from the deserialiser; the gearbox captures on the falling edge of clk_div
   * - rxd[7:0], rxe[7:0]
     - in
     - from the deserialiser
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB, synchronous to clk_word
   * - prdata[31:0], pready
     - out
     - APB read data and ready
   * - th[15:0], si, sq
     - out
     - registered interpolator code, slewed one step per word
   * - trim_d0, trim_d1, trim_e0, trim_e1 [5:0]
     - out
     - sampler trims
   * - cal, hold, fast
     - out
     - calibration and offset-loop controls from the sequencer
   * - lock, code[5:0], state[3:0]
     - out
     - status

Register map
------------

Registers are 32 bits wide at word addresses on the APB port. pready is always high. Read data is taken at
the end of the setup phase and held through the access phase. The block leaves reset two word clocks after
rst_n rises, and an access before then reads zero and writes nothing.

.. list-table::
   :header-rows: 1
   :widths: 9 14 7 70

   * - Address
     - Register
     - Access
     - Fields
   * - 0x00
     - ID
     - RO
     - 0x4B4C0001
   * - 0x04
     - CTRL
     - RW
     - [0] start, [1] soft_reset (self-clearing), [2] retry_en, [3] override_en, [4] freeze (holds lock
       for at most 512 words, after which lock is cleared until freeze is released), [5] load_mean
       (self-clearing), [6] count_clear (self-clearing), [7] manual_trim
   * - 0x08
     - STATUS
     - RO
     - [3:0] state, [4] lock, [5] cal_done, [6] cal_fail, [7] lock_lost (TRACK left on a loss of lock, held
       until TRACK again), [11:8] cal_fail_mask {e1, e0, d1, d0}, [12] prbs_sync, [15:13] retries, [23:16]
       losses of lock since reset or soft reset, saturating at 255
   * - 0x0C
     - GAINS
     - RW
     - [7:0] kp, [15:8] ki, in 2^-10 code; reset 128 and 4
   * - 0x10
     - OVERRIDE
     - RW
     - [5:0] code target while override_en
   * - 0x14
     - SCAN
     - RW
     - [5:0] signed scan offset added after the accumulator
   * - 0x18
     - TRIM
     - RW
     - [5:0] d0, [13:8] d1, [21:16] e0, [29:24] e1, two's complement; reads the applied trims, a write loads
       them
   * - 0x1C
     - T_SETTLE
     - RW
     - [15:0] settle time-out in words, reset 2000
   * - 0x20
     - T_CAL
     - RW
     - [15:0] calibration time-out in words, reset 4000
   * - 0x24
     - T_ACQ
     - RW
     - [15:0] acquisition time-out in words, reset 4000
   * - 0x28
     - ERRORS
     - RO
     - PRBS7 bit errors, saturating, counted only while the checker is in sync and freeze is clear; cleared
       by count_clear and the pin reset only, so a loss of sync or of lock and a soft reset leave it
   * - 0x2C
     - BITS
     - RO
     - bits compared, saturating, counted and cleared as ERRORS is
   * - 0x30
     - CODE
     - RO
     - [5:0] applied code, [13:8] target
   * - 0x34
     - INTEG
     - RO
     - integrator, 14 bits signed, sign-extended
   * - 0x38
     - LOCK_CFG
     - RW
     - [7:0] threshold, [11:8] log2 of the window in words; reset 32 and 7
   * - 0x3C
     - CAL_CFG
     - RW
     - [11:0] words counted per trial, [19:12] words waited after a trim change; reset 32 and 8
   * - 0x40
     - SETTLE_CFG
     - RW
     - [11:0] density window in words, [23:12] allowed distance of each sampler's ones from half; reset 64
       and 48
   * - 0x44
     - SCAN_ERRORS
     - RO
     - [15:0] errors counted while freeze is set, cleared as freeze rises
   * - 0x48
     - MEAN
     - RO
     - integrator mean over the last whole 256-word block, 14 bits signed
   * - 0x4C
     - LOCK_QUAL
     - RW
     - [3:0] share: lock needs at most 2^-share of the edge samples between two equal data bits to differ
       from them, [15:8] words without a transition that clear lock, also while freeze is set (a write of 0
       sets 32); reset 4 and 32

Sequencer states are 0 IDLE, 1 SETTLE, 2 CALIBRATE, 3 ACQUIRE, 4 TRACK, 9 FAIL_SETTLE, 10 FAIL_CAL and
11 FAIL_ACQUIRE.

Training
--------

After reset the training code sets the time-outs, gains and lock rule and starts the sequencer. SETTLE runs
the offset loop in fast-acquire until each sampler's density of ones is balanced, CALIBRATE isolates the
samplers, ties their inputs to the common-mode replica and holds the loop while a successive search sets each
trim, and ACQUIRE locks the CDR. A failed calibration is retried once with four times the count per trial
before the code gives up. Once locked, the code picks the tracking gains from the integrator's mean (the phase
that the frequency offset moves each word) and scans the eye.

The scan runs in bursts. Before each burst the integrator is loaded with its mean over a whole 256-word window,
and during the burst both vote inputs are frozen while the integrator's value keeps moving the code, so the
point holds its place against the data at +-300 ppm. The code slews to the point one step a word, the burst
waits for the pipeline, errors are counted over 128 words (2048 bits) in SCAN_ERRORS, and the code slews back
and relocks for 64 words. Words inside a burst are kept out of ERRORS and BITS. During the PRBS count the code
re-picks the gains when the mean moves into another tier and rescans around the last edges every 16,384 words,
while supply and temperature move.

Lock needs an open eye as well as balanced votes. Over each lock window the CDR counts the edge samples that
fall between two equal data bits and those of them that differ from the data. In lock they sit on the flat
top of the eye and agree, while on noise about half disagree although the votes still balance. A window is
good when the vote total is within LOCK_CFG's threshold, at least half of its words hold a transition, and at
most 2^-share of those edge samples disagree (LOCK_QUAL, 1 in 16 at reset). Lock is set after two good
windows in a row. It is cleared at the end of a window whose votes pass twice the threshold or whose eye check
fails, and at once after LOCK_QUAL's count of words without a transition (32 at reset). The sequencer then
leaves TRACK for ACQUIRE, whose time-out ends in FAIL_ACQUIRE, and STATUS flags the loss and counts it. The
training code reads STATUS at every poll of the PRBS count, and on a loss waits up to T_ACQ plus 512 words for
TRACK with lock, clears the counters and counts the whole target again, so ERRORS and BITS cover the words
since the last relock. A fifth loss, or no relock in time, ends training with error 9. The running loop holds the data samplers 16 codes from the crossing, so a
scanned centre can only move a static code, the one handed to the transistor lane, and it does so only where
the model's noise-free eye has more margin there.

Model estimate
--------------

Rows marked as a model estimate come from the real-number model under ``model/``, whose parameters are measured
by block benches at the same corner (front-end pulse response and noise, the LA's fitted tanh, the offset
loop's corner and fast-acquire gain, each sampler's offset, trim step and decision time, the 64-code phase table
after the clock buffer, and the clock-path delay against supply and temperature). It runs the real RTL and the
training code. It assumes the following jitter and noise, and a rate it gives is an estimate under them.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Source
     - Assumed
   * - Reference clock random jitter
     - 1 ps rms per edge
   * - Photocurrent edge random jitter
     - 2 ps rms
   * - Sampler input noise
     - 0.5 mV rms
   * - Front-end noise
     - the LA output noise of the corner's .noise, integrated from 100 kHz to where its density above 100 MHz
       has fallen 20 dB below its peak (6.0, 4.8 and 7.5 GHz at tt, slow and fast)
   * - Supply-induced clock jitter
     - the clock path's measured delay per volt times 10 mVpp of vdd_ck ripple, the most that the
       supply_ripple row allows, as a sinusoid of random phase, added in quadrature to the reference jitter
   * - Sampler decision time
     - measured at 20, 5, 2, 1, 0.5 and 0.2 mV at the corner, interpolated in ln|v| and extended below
       0.2 mV by the fitted regeneration time; a decision later than 30 ps before the earlier of its clock's
       fall and its retiming edge keeps the SR latch's last value
   * - Raw sampler offset (drawn runs)
     - 5.6 mV sigma
   * - Offset-loop amplifier offset (drawn runs)
     - 3.24 mV sigma

Each model run at a corner checks 10^6 bits at +300 ppm and 10^6 at -300 ppm, from reset and dark. The count
starts where the training code clears the PRBS counters, the temperature is ramped across -40 to 85 C over the
bits counted, and the 5 % supply step comes once 45 % of them are counted. The model fails unless the step
lands in words that are counted with the loop unfrozen. At that instant the step moves the clock path's delay
by its measured delay per volt and adds the front end's supply current to the input, which the offset loop then
removes like any slow offset. That current is the step times the worst LA output per volt of supply from 1 to
500 MHz over the midband transimpedance, measured by the front-end block deck at the corner, and its sign is
taken against the photocurrent's response at 1 MHz.

The error counts prove a rate of no lower than about 3e-6. The sensitivity is therefore estimated by the lane
bench at the code and trims that the lane runs, at every corner and at -40 and 85 C: the model's noise-free
sample voltages over two PRBS7 periods, with the samplers' thresholds, are given Gaussian noise of the front
end and the sampler and the stated jitter through the waveform's local slope, and the bit error rate is the
mean of Q(margin/sigma) over the bits. Three deterministic terms are added. A residual offset after trim of
12 mV (the sampler_offset row's limit) moves every threshold to the worse side, the rate is averaged over the
codes from -2 to +2 about the lane's code for the CDR's dither, and the supply and ground interference comes
off every margin. The interference is the lane's own: its six supply and ground pin waveforms over the
compared window, each through the LA output per volt on that pin from an .ac of the same deck, summed and
taken at its largest over the data-sampling instants. The sensitivity is the photocurrent at which the
estimate reaches 1e-12.

Results
-------

Every figure below comes from ``signoff run signoff/klarit.toml`` and ``signoff run signoff/tia.toml`` in the
clean-clone ``make test`` that the README names. A release run (``signoff run --release``) runs the same
benches and planted faults under the release bars, where no item may stay open, and it runs no pytest. No
release run was made of this version. The lane,
front-end, LA-eye, supply, ESD and model benches simulate the TIA from the netlist that Magic extracts from its
layout, with wiring capacitance, and every other block from its schematic with junction areas and estimated
wire loads. A lane run is a transient of the whole transistor slice from the photodiode to the word buffers,
with every supply, ground and return pin behind its own bond wire and the logic's supply current drawn on its
own pins, so its bit count proves no low error rate, and
ngspice's devices are silent in transient. Rows on the model are estimates under the jitter and noise above.

.. list-table::
   :header-rows: 1
   :widths: 30 14 22 14 20

   * - Row
     - Limit
     - Figure
     - Worst at
     - Source
   * - PRBS7 errors at 2 Gb/s, 20 uApp, typical (prbs_tt)
     - 0
     - 0 in 272 bits
     - tt
     - lane, extracted TIA
   * - PRBS7 errors at 2 Gb/s, 20 uApp (prbs)
     - 0
     - 0 in 272, 272 and 280 bits
     - tt, slow, fast
     - lane, extracted TIA
   * - Bits compared in the lane (prbs_bits)
     - at least 254
     - 272 to 280
     - every corner
     - lane, extracted TIA
   * - Energy per bit (energy)
     - at most 40 pJ/bit
     - 24.58 pJ/bit, of which 11.71 the slice's transistors and 12.87 the logic
     - tt
     - lane, extracted TIA, the logic's current from the routed block's power
   * - Model eye height against the lane (model_agreement)
     - at most 20 %
     - 3.18 % (0.73 tt, 0.89 slow)
     - fast
     - model eye bench against the lane
   * - PRBS7 errors at 10 uApp, stretch (prbs_10ua)
     - 0
     - 0 in 272 bits
     - tt
     - lane, extracted TIA
   * - Zero crossings against ck_i, model against the lane (model_timing, project)
     - at most 20 ps
     - 7.52 ps, from 3.19
     - tt
     - lane and model eye bench at the handed code
   * - Ripple of each analog rail on the bond-wire supply (supply_ripple, project)
     - at most 10 mV
     - 3.02 mV (vdd_fe 0.33 to 0.55 mV)
     - fast, 85 C
     - lane at every corner, -40 and 85 C, extracted TIA
   * - Bounce of each analog ground against the bench's reference (ground_bounce, project)
     - at most 5 mV
     - 4.995 mV, from 4.45
     - fast
     - lane, extracted TIA
   * - Input current per volt on every supply, ground and the package ground (supply_rejection, project)
     - at most 200 uA/V
     - missed: 1013 uA/V (package ground), from 339; pending
     - slow, -40 C
     - supply bench, extracted TIA
   * - Thin-oxide gate in a 2 kV HBM zap, every pin (esd_gate, project)
     - at most 4 V
     - 3.81 V, from 3.74
     - slow
     - esd bench, extracted TIA, the kit's ESD-diode resistance
   * - Package trace loss at 1 GHz (channel_loss)
     - 1.95 to 2.05 dB
     - 2.00 dB
     - tt
     - channel model
   * - Photodiode to sampler input (transimpedance)
     - at least 72 dBOhm
     - 82.09 dBOhm, up to 90.86
     - fast, 85 C
     - frontend, extracted TIA
   * - -3 dB bandwidth (bandwidth)
     - at least 1.3 GHz
     - 1.379 GHz, up to 2.428
     - slow, 85 C
     - frontend, extracted TIA
   * - Input-referred noise (noise)
     - at most 1.2 uA
     - 0.978 uA (0.879 slow, 0.933 tt)
     - fast, 85 C
     - frontend, extracted TIA
   * - LA output eye width at 500 uApp (la_eye)
     - at least 0.6 UI
     - 0.976 UI
     - slow, -40 C
     - la_eye, extracted TIA
   * - Sampler offset after trim (sampler_offset)
     - at most 12 mV
     - 3.91 mV, worst of 90 samples
     - fast
     - sampler, schematic, mismatch
   * - Sampler offset before trim, stretch (sampler_offset_raw)
     - none
     - up to 14.8 mV of 90 samples
     - every corner
     - sampler, schematic, mismatch
   * - Interpolator codes per period (pi_codes)
     - 64
     - 64
     - every corner and temperature
     - pi, schematic
   * - Backward interpolator steps (pi_monotonic)
     - 0
     - 0
     - every corner and temperature
     - pi, schematic
   * - Interpolator INL after the clock buffer (pi_inl)
     - at most 40 ps
     - 24.9 ps
     - fast, -40 C, sine reference as in Operating conditions
     - pi, schematic
   * - Model errors at +-300 ppm with the supply step and drift (model_errors)
     - 0
     - 0 in 2,000,448 bits a corner
     - every corner
     - model estimate
   * - Bits checked in the model run, the fewer of its two runs (model_bits)
     - at least 10^6
     - 1,000,224
     - every corner
     - model
   * - Sensitivity at an estimated 1e-12 (sensitivity, project)
     - at most 20 uApp
     - missed: 22.12 uApp at fast, 85 C (18.19 from noise alone); 13.42 to 17.44 uApp at the other five points
     - every corner, -40 and 85 C
     - model estimate on the lane with offset, dither and interference; pending
   * - Model eye height against the lane at 10 uApp (model_agreement_10ua, project)
     - at most 20 %
     - 3.19 %
     - tt
     - model eye bench against the lane
   * - Reset to lock, stretch (lock_time)
     - at most 20 us
     - 6.64 us
     - every corner
     - model with the training code
   * - Logic bench failures (logic_bench)
     - 0
     - 0 in 241 checks
     - RTL
     - Icarus and Verilator, logic around the model at tt
   * - Outputs unknown after reset (logic_reset)
     - 0
     - 0
     - RTL
     - Icarus
   * - Flow violations, routing DRC and antenna (flow_violations)
     - 0
     - 0
     - routed block
     - OpenROAD flow on sky130hd
   * - Worst setup slack, 5 % derate (flow_setup)
     - at least 0 ns
     - 0.231 ns
     - slow library
     - OpenSTA on the routed block
   * - Worst hold slack, 5 % derate (flow_hold)
     - at least 0 ns
     - 0.120 ns
     - fast library
     - OpenSTA on the routed block
   * - TIA alone, -3 dB bandwidth (tia_bandwidth)
     - at least 1.8 GHz
     - 1.891 GHz worst, up to 3.433
     - slow, 85 C
     - tia bench, extracted TIA (signoff/tia.toml)

The interpolator's INL holds for the sine reference of Operating conditions: a square reference of twice
that amplitude takes it over the 40 ps limit at the fast corner, while at the slow corner, where the
specification sets the limit, it stays within it.

The project adds rows of its own, all met in the same run: no edge sample between two equal data bits differs
from them (edge_samples), the mean LA output over the lead stays within 0.153 mV of zero
(lead_offset, at most 5 mV), the deserialiser passes its four streams with no error (deser_words), its
flip-flop and divider take 144.2 and 170.9 ps from clock to q at slow (at most 200 ps), and the training code's
eye scan finds at least 23 error-free codes about the lock point at +-300 ppm (scan_width, at least 16 codes;
24 at tt and fast). The sampler resolves 1 mV in 184 to 326 ps at the three corners at -40 and 85 C, worst
at slow, 85 C (sampler_decide_1mv, stretch, at most 500 ps), and 0.2 mV in 215 to 386 ps. The TIA's own run has no DRC error in the kit's KLayout deck or Magic's full rules and an LVS match,
on a cell of 3,795 um2; tests/test_layout.py checks licon.15 (the nitride cut round poly contacts), which
the sign-off's DRC does not catch.

The model handed codes 14, 13 and 15 to the lane at tt, slow and fast with trims of 0 or -1, and predicted 15
codes of margin on the smaller side at each, where the lane's own crossings left 15.78, 15.20 and 14.96 codes.
The lane's eye at the sampler input was 276.2, 354.1 and 321.7 mV (model 274.2, 351.0 and 331.9 mV), and
155.7 mV at 10 uApp (model 160.6 mV). On the supply network the analog rails rippled 0.33 to 0.55 mV (vdd_fe)
and 2.3 to 3.0 mV (vdd_ck) over the corners and temperatures, and vss_fe and vss_ck moved 4.4 to 5.0 mV
against the bench's reference. The logic's rails rippled 75 to 125 mV and its ground moved 46 to 70 mV, because
its 14 mA is drawn in pulses at the word clock through 1 nH. They feed no analog circuit. The model takes
supply ripple only as clock jitter, through the clock path's delay per volt at the stated 10 mVpp.

In the model runs no data decision came late, and 8, 498 and 0 edge decisions did at tt, slow and fast in
2 x 10^6 bits. The estimated rates are at most 2e-24 for data decisions and 2.4e-4 for edge decisions (slow).

The supply bench drives every supply and ground pin and the package ground in turn, each behind its own
bond wire, from 1 MHz to 2 GHz, and eight tones on vdd_ck and vss_ck with the samplers clocked by the slice's
own interpolators. The logic's pins read at most 86 uA/V at slow. The package ground's case reads 339 to
347 uA/V at tt and 827 to 1013 uA/V at fast and slow, and at slow every front-end and clock pin reads 258 to
277 uA/V through the same path, the chip moving against the package, against the project row's 200 uA/V. The
dummy input's source matches the photodiode and trace within 1 % at 1 MHz at tt, but its MIM and poly move
over the corners while the photodiode and trace do not, so the row stays open (``signoff/pending``).

Energy by block
---------------

The lane's analog supplies give 11.71 pJ/bit at tt, 23.4 mW at 2 Gb/s, and its logic pins 12.87 pJ/bit, the
current that the lane draws there from the routed block's power (the energy row holds the sum, 24.58 pJ/bit).
The block benches of an earlier run (497d81d), each on an ideal supply at tt and 27 C, split the analog part as
follows. Their sum is 3 % above the lane's. Each bench drives its block
on its own, and the difference was not traced further.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Current
     - Power
     - Bench
   * - TIA, both sides
     - 3.79 mA
     - 6.82 mW
     - frontend (tia_ma)
   * - LA, offset loop and bias
     - 4.34 mA
     - 7.80 mW
     - frontend (supply_ma less tia_ma)
   * - Two interpolators
     - 1.50 mA
     - 2.70 mW
     - pi (i_pi_ma)
   * - Two clock buffers
     - 2.29 mA
     - 4.13 mW
     - pi (i_clkbuf_ma)
   * - Four samplers at 1 GHz
     -
     - 1.65 mW
     - sampler (power_uw, mean of 30 samples)
   * - Deserialiser
     - 0.61 mA
     - 1.09 mW
     - deser (deser_idd_ua)
   * - Sum
     -
     - 24.2 mW (12.1 pJ/bit)
     -

The frontend figure is from ``signoff sim signoff/klarit.toml frontend --corner tt --at temp=27``, because the
sign-off runs the front end at -40 and 85 C only. The rail clamps leak 0.04 uA each at tt (clamp deck), and the
decoupling and the supply filter draw no DC current.

The logic is a separate block on its own supply, vdd_dig and vss_dig. Its power comes from the routed block's report of the flow
bench (``power_mw``), a vectorless estimate by OpenSTA at the kit's typical Liberty with the SPEF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Power
     - Energy
     - Source
   * - Transistor slice (lane, tt)
     - 23.4 mW
     - 11.71 pJ/bit
     - lane bench on its supply network
   * - rx_logic, routed (tt Liberty)
     - 25.95 mW
     - 12.98 pJ/bit
     - flow bench, vectorless
   * - Sum
     - 49.4 mW
     - 24.7 pJ/bit
     -

The logic's estimate assumes rxd and rxe toggle half a word each (0.125 transitions per ns, duty 0.5), APB is
idle and reset is held high. It is neither a bound nor the operating point. OpenSTA starts a register toggling
only from its D input, so in the run of 8cb3b78, before the lock rule grew the CDR, 605 of the 766 flops stayed
quiet (the sequencer, the loop filter, the vote totals and the timers), while the adder and XOR trees of the
data path are overcounted. With the data quiet the block drew 8.84 mW (clock tree and flop clock pins), a floor
that no activity changes. The simulated figure in TRACK follows. The
specification's 40 pJ/bit is held by the slice's row.

Logic power in TRACK
~~~~~~~~~~~~~~~~~~~~

We also take the logic's power from a simulation of the routed netlist. The routed result of the clean-clone CI
run of 1df5167 (netlist, database and SPEF) runs in Icarus on the kit's functional cell models, driven by the
real-number model as the logic bench drives rx_logic in its bring-up at 20 uApp and +300 ppm (seed 11, drawn
offsets). After lock and 5000 error-free bits, 4000 words of TRACK (31.99 us) with APB idle are dumped, and
OpenSTA reads the dump into the flow's own typical session (tt Liberty, the run's SPEF and SDC), which gives
the flow bench's vectorless figure unchanged. The RTL runs beside the netlist on the same inputs, and no output
differed in the run. ``make logic-power`` repeats it in about 2 minutes. It is not part of ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Simulated TRACK
     - Simulated flops, propagated gates
     - Vectorless (flow bench)
   * - Total
     - 12.79 mW
     - 18.97 mW
     - 25.95 mW
   * - Energy
     - 6.39 pJ/bit
     - 9.49 pJ/bit
     - 12.98 pJ/bit
   * - Clock tree (share)
     - 5.37 mW (42.0 %)
     - 5.37 mW (28.3 %)
     - 5.37 mW (20.7 %)
   * - Flops
     - 5.41 mW
     - 5.53 mW
     - 5.97 mW
   * - Gates
     - 2.01 mW
     - 8.08 mW
     - 14.61 mW
   * - Internal, switching, leakage
     - 9.15 mW, 3.64 mW, 35 nW
     - 12.22 mW, 6.75 mW, 35 nW
     - 15.42 mW, 10.53 mW, 34 nW
   * - Quiet flops of 919
     - 606
     - 606
     - 708

The clock tree is the same in all three, because OpenSTA takes the clock nets' activity from the SDC. The flops
differ little, since their clock pins carry most of their power. Nearly all of the difference is in the gates.
The vectorless estimate starts rxd and rxe at random and carries that activity through the adder and XOR trees
of the ones counts and the PRBS checker as if every input were independent, and it leaves other flops quiet than
the simulation does. In TRACK the CDR's loop filter, mean and vote totals run (111 of 268 recovery flops quiet,
against 219 vectorless) and the phase decoder follows the code (none of its 24 flops quiet, against all of
them), while the PRBS checker's error count stays at zero (80 of 107 quiet, against 41). Calibration (108 flops)
and the registers (184) are quiet in both, and the gearbox (64) is busy in both.

The functional models switch a gate at most once an edge, so the simulated figure holds no glitches. Keeping
the simulated flops and ports and letting OpenSTA propagate every gate pin gives the middle column, which
counts each gate's inputs as independent. We take the two as the range of the logic's power in TRACK, 12.8 to
19.0 mW (6.4 to 9.5 pJ/bit). On the routed result of 885189c the same run gave 12.13 and 18.41 mW at +300 ppm
and 12.08 and 18.31 mW at -300 ppm.

Area by block
-------------

The slice's blocks take 0.521 mm2 and the logic's core 0.152 mm2. The decoupling is 83 % of the slice. The
figures are printed by ``make area`` (``tools/area.py``), which reads the netlists of 05fdfe8 and flattens every
instance with its multiplier.

A block's area is found in one of three ways.

- The TIA is drawn, and its area is the bounding box of its cell in the GDS of ``make layout`` (layout/tia.py
  as of 3232487).
- The pad and pin protection, the filters, the decoupling and the clamps are arrays of large devices, and their
  area is the sum of their kit devices' drawn areas: W x L with the source and drain areas for a MOS device or
  MOS capacitor (W is the width over all fingers), W x L for a MIM plate, W x L with 2.08 um of head at each end
  for res_high_po and res_xhigh_po (0.33 um for res_generic_po), W x L for a metal resistor and the area of a
  diode.
- Every other block is not drawn yet, and its area is estimated as its device area times 3.66, the TIA's own
  ratio of cell area to device area. MIM plates are left out of that ratio and added at their own area, because
  a plate needs no diffusion spacing, contacts or wiring channels within it.

.. list-table::
   :header-rows: 1
   :widths: 40 10 17 17 16

   * - Block
     - Count
     - Devices (um2)
     - Area (um2)
     - Basis
   * - Pad protection, signal and dummy (pad_esd)
     - 2
     - 828
     - 828
     - devices
   * - Pin protection of pd_bias, dummy_return and quiet_ground (pin_esd)
     - 3
     - 642
     - 642
     - devices
   * - Dummy input's source (pd_match)
     - 1
     - 430
     - 430
     - devices
   * - Photodiode bias filter (pd_filter)
     - 1
     - 3,006
     - 3,006
     - devices
   * - TIA supply filter (supply_filter)
     - 1
     - 15,067
     - 15,067
     - devices
   * - TIA
     - 1
     - 1,110
     - 3,795
     - layout
   * - LA
     - 1
     - 914
     - 3,345
     - estimate
   * - Offset loop, 19,881 of it the 40 pF MIM
     - 1
     - 20,370
     - 21,669
     - estimate
   * - Bias
     - 1
     - 936
     - 2,139
     - estimate
   * - Interpolators (pi)
     - 2
     - 684
     - 2,236
     - estimate
   * - Clock buffers (clkbuf)
     - 2
     - 722
     - 1,838
     - estimate
   * - Samplers
     - 4
     - 1,286
     - 4,706
     - estimate
   * - Deserialiser
     - 1
     - 528
     - 1,932
     - estimate
   * - Word buffers
     - 18
     - 69
     - 253
     - estimate
   * - Decoupling of vdd_fe, vdd_ck (600 pF each) and vdd_dig (1.8 nF)
     - 3
     - 433,002
     - 433,002
     - devices
   * - Rail clamps
     - 3
     - 23,621
     - 23,621
     - devices
   * - Ground tie between vss_dig and vss_ck
     - 1
     - 856
     - 856
     - devices
   * - rx_slice's own 3 pF MIM, its resistor and the ground strap
     - 3
     - 1,905
     - 1,905
     - devices
   * - Slice
     -
     - 505,977
     - 521,270
     -
   * - rx_logic, routed
     - 1
     -
     - 152,083
     - flow core
   * - Sum
     -
     -
     - 673,353
     -

The logic's figure is the core area in the final report of the flow bench in the clean-clone run of 1df5167
(``make area AREA_FLOW=`` that run's flow folder), floorplanned at 40 % utilisation and 49 % once routed. The sum leaves
out the bond pads, the wiring between blocks and the space around them.

The TIA is a matched cell with a guard ring and dummy devices, so its ratio likely overstates the blocks that
are built like logic. The deserialiser's 41 flops with their clock buffers and load-balancing dummies come to
47 um2 a flop, against 20 um2 for the kit's sky130_fd_sc_hd__dfxtp_1. The metal resistors (the ground strap, the
supply filter's and the damping resistors of the decoupling) are counted as if they took their own area, and
every pw2nd diode carries its sidewall as area, about 14 % above its drawing.

VCSEL driver slice, built so far
--------------------------------

The bias and modulation DACs are two instances of ``spice/tx_dac.sp``, a 7-bit binary-weighted current sink of
0.1 mA a code (0 to 12.7 mA) whose thick-oxide cascodes alone touch the cathode pad, biased by
``spice/tx_bias.sp`` from the slice's 50 uA reference. The tx_dac bench steps each over its 128 codes with its
output held at 0.7 V. In the clean-clone run of 3fec643 (schematic) neither DAC stepped back at any corner at
-40 or 85 C, the worst INL against the end-point line was 0.030 LSB (slow, 85 C), full scale was 12.62 to
12.67 mA, and no code was more than 0.61 % from its nominal current. Each DAC adds 0.55 to 0.88 pF to the
cathode pad (scratch .ac at tt, 85 C), most of the 0.8 pF that the output stage may take, which tx_out will have
to account for.

The VCSEL is a bench model (``benches/lib/vcsel.sp``) from the single-mode rate equations with gain
compression, behind 0.5 nH from the cathode pad. The vcsel bench, outside CI, reads a threshold of 0.703,
0.944 and 0.908 mA, a slope efficiency of 0.495, 0.379 and 0.558 W/A, and an OMA of 3.47, 2.65 and 3.91 mW with
extinction ratios of 6.07, 6.44 and 6.38 dB at Ibias 3 mA and Imod 7 mA, at 27, 85 and -40 C (model at
d9a05ca).

Plots
-----

Each plot is made by ``make plots`` from the last sign-off run.

- ``doc/img/channel_loss.png``: the package trace's S21 and its pulse against the FFT of S21.
- ``doc/img/frontend.png``: photodiode to LA output, magnitude at each corner and temperature.
- ``doc/img/la_eye.png``: the LA output eye at 500 uApp.
- ``doc/img/lane_eye.png``: the transistor lane's eye at the sampler input at tt.
- ``doc/img/training.png``: the model's bring-up at tt and +300 ppm, state, code, integrator and lock.
- ``doc/img/eye_scan.png``: the training code's scanned bathtub at tt, errors per 2048 bits against the code
  offset, with the model's noise-free eye edges.
- ``doc/img/bathtub.png``: the model's bit error rate against the code offset at tt, the scan's bursts at
  +-300 ppm and the lane's estimate at its code with the residual offset and the interference.
- ``doc/img/jtol.png``: the model's jitter tolerance at tt and +300 ppm from ``make jtol``, outside CI.
- ``doc/img/tia_layout.png``: the TIA's GDS from ``make layout``.

Open items
----------

Every row of the receiver's specification is met. Two project rows are not, each after recorded design
attempts: supply_rejection (the package ground's case, 339 to 1013 uA/V against 200) and sensitivity (22.12
uApp at fast, 85 C against 20, 13.42 to 17.44 uApp at the other points). Of the VCSEL driver slice only the
bias and modulation DACs and the VCSEL's bench model are built, so its rows but tx_dac_monotonic and
tx_dac_inl stand open. Six budgets of the plan are not met, each after three recorded design attempts or shown
out of reach, and they stay in ``signoff/pending`` with their best figures:

- The clock buffer takes 275 ps from the interpolator to ck at slow against 150 ps, loaded with the samplers
  and flops it drives. An FO4 inverter takes 88 ps at slow here. The interpolator's INL is measured after the
  buffer, so its delay is part of the phase table the training code sees.
- The offset loop amplifier's offset is 3.24 mV sigma against 0.5 mV. The model draws it at that sigma.
- Input-referred noise is 0.88 to 0.98 uA at 85 C against the 0.9 uA design target. The specification's 1.2 uA
  is met.
- From reset at 500 uApp the offset loop settles in 9.8 to 16.6 us with fast-acquire held on, against 2 us.
  Bring-ups at 500 uApp still lock in 6.1 to 8.6 us on the model.
- The pad reads 169 to 220 fF over the corners against 200 fF +-10 %, because the whole pad is now junction
  capacitance of the protection diodes, which follows the capacitance corner and the temperature together. The
  dummy input carries the same pad, so the spread is common to both inputs.
- The sampler trim reaches +46.9 to +48.3 mV and -48.5 to -50.0 mV in steps of 1.62 to 1.68 mV, against
  +-50 mV in 1.6 mV steps. A 6-bit two's complement trim reaches +31 steps, so the two cannot both hold.

The ESD row judges every protection diode with the kit's own ESD-diode resistance (1.11 ohm for 408 um of
perimeter, from the kit's _esd diode models, scaled by each diode's perimeter). The pad's second stage (about
10 ohm of poly and small diodes at the TIA's input) holds every gate on the input node under the row's 4 V. The
kit gives no failure current for the poly resistor or the diodes, so their widths rest on the project's own
margin until the pad is drawn.
