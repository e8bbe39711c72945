Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand. The table
keeps each finding, its fix, and the test or run that covers it. Where the covering part is not built yet, the
row names the pending item that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 400 mVpp limited swing in every LA stage needs gm/Id near 20, so the stages are slow, and a large first
       stage loads the TIA output.
     - Serious
     - RD near 500 ohm, a small first stage, inner stages at 0.8 V swing with gm/Id near 10, only the last stage
       limiting, five or six stages.
     - frontend bench, rows transimpedance and bandwidth at every corner and at -40 and 85 C
   * - DR2
     - The TIA was budgeted against a lumped 0.45 pF, while the package trace adds td/Z0.
     - Serious
     - Trace pinned at 50 ohm, 25 ps and 2.0 dB at 1 GHz. The TIA is designed and benched on the channel model.
     - channel bench (row channel_loss), tests/test_channel.py (pulse against the FFT of S21), frontend bench
   * - DR3
     - Tails mirrored from a fixed reference lose about 10 dB of transimpedance at ff, 85 C and low R.
     - Serious
     - TIA and LA tails from a constant-gm cell on res_high_po, so gm*R holds.
     - frontend bench, row transimpedance at every corner and at -40 and 85 C
   * - DR4
     - An offset loop that senses after limiting slews slowly at 500 uApp, and a type-0 loop leaves a duty-cycle
       error in the limited eye.
     - Serious
     - Integrating gm-C loop with fast-acquire and hold inputs, a settle state in the sequencer.
     - la_eye bench (row la_eye); logic bench cases ``bringup_500u_p300`` and ``bringup_500u_m300`` from reset
       with the loop unsettled; the 2 us settle is missed (pending budget settle_time)
   * - DR5
     - An eye scan with the CDR frozen walks out of the eye in 0.4 us at 300 ppm.
     - Serious
     - Hold only the proportional path, keep the integrator tracking, add the scan offset after the accumulator,
       count scan errors in their own window.
     - logic bench cases ``eye_scan_p300`` and ``eye_scan_m300`` (scanned edges within one code of the model's eye, integrator within 2 LSB, no error in 10^5 bits after the scan), model bench row scan_width with the scan run before the 10^6-bit count (row model_errors)
   * - DR6
     - A code jump of 32 inverts ck_i and can leave a runt that upsets the divider making clk_word.
     - Serious
     - pi_decode slews the applied code one step per clk_word toward its target, with an assertion.
     - pi bench (min_pulse_ps across every quadrant boundary and the wrap, 487.5 ps at its shortest in the sign-off run),
       tests/test_pi_decode.py
   * - DR7
     - A short across the sampler inputs leaves part of the data on them, so the trim search ends off target.
     - Serious
     - Series switches isolate each input pair and tie its gates to a common-mode replica during calibration.
     - sampler bench (trim search through the cal switches, rows sampler_offset and sampler_offset_raw)
   * - DR8
     - Trims that cancel the model's random offsets offset the nominal lane.
     - Minor
     - The run that hands codes to the lane uses the nominal samplers' offsets at that corner.
     - lane bench: the hand-off run uses the nominal samplers' offsets measured at the corner (rows prbs_tt and
       prbs)
   * - DR9
     - la_eye without the loop or the sampler load cuts M1 off at 500 uApp.
     - Minor
     - The bench includes the offset loop and four samplers and starts at the mean-photocurrent operating point.
     - la_eye bench
   * - DR10
     - Eye agreement would compare a noisy model with a silent lane.
     - Minor
     - Compare on the lane's own pattern and phase with the model's noise and jitter off.
     - lane bench figure eye_error_pct (row model_agreement), from the eye bench with noise and jitter off
   * - DR11
     - A bare StrongARM output is valid only while its clock is high and cannot be retimed.
     - Minor
     - A NAND SR latch after each sampler.
     - lane bench (rows prbs_tt and prbs)
   * - DR12
     - The interpolator's INL was measured before clkbuf, whose delay depends on the PI amplitude.
     - Minor
     - Phase measured at the clkbuf output.
     - pi bench (row pi_inl)
   * - DR13
     - Booster noise times the channel's source admittance gave about 1.1 uA at 85 C.
     - Minor
     - Booster near 0.8 mA within headroom, noise stated against the channel model.
     - frontend bench (row noise at 85 C)
   * - DR14
     - The offset loop amplifier's own offset is never calibrated.
     - Minor
     - Input pair of 100 um2 or more.
     - offset_loop input pair of 100 um2. Its loads and mirror still give 3.24 mV sigma on the loop's mismatch
       bench (``make loop-offset``), so the target stays open after three attempts (pending budget
       loop_offset). The model bench draws the loop offset at that sigma in its runs (row model_errors)
   * - DR15
     - RGC headroom at ss, 1.71 V, -40 C leaves the booster loop gain near 2.
     - Minor
     - nfet_01v8_lvt allowed for M1 and MB, loop gain of 3 or more there.
     - frontend bench at the slow corner and -40 C (rows transimpedance and bandwidth)
   * - R2.1
     - Edge bit e1 is valid only at the ck_i edge that captures it, so it has no setup time.
     - Serious
     - e1 is captured on ck_ib first and then on ck_i, and d0, e0 and d1 take one more ck_i stage to match.
     - lane bench figure edge_errors (row edge_samples)
   * - R2.2
     - The eye scan loses its phase reference whether the integrator is frozen or keeps voting.
     - Serious
     - During a scan point the integrator's vote input is frozen while its value keeps being added, windows are
       bounded, and the loop relocks at zero offset between points.
     - logic bench cases ``eye_scan_p300`` and ``eye_scan_m300`` (scanned edges within one code of the model's eye, integrator within 2 LSB, no error in 10^5 bits after the scan), model bench row scan_width with the scan run before the 10^6-bit count (row model_errors)
   * - R2.3
     - Gain, bandwidth and noise rows can pass on the schematic TIA, and nothing gates its DRC or LVS.
     - Serious
     - A configuration of kind analog for the TIA with its dummy side, and frontend and lane decks that include
       the netlist extracted in that run and fail without it.
     - signoff/tia.toml (DRC in KLayout's deck and Magic's full rules, LVS, row tia_bandwidth on the extracted
       netlist at every corner and at -40 and 85 C, layout fault tia_leg_via caught by LVS), and the tia cell's
       layout key in signoff/klarit.toml for the frontend, la_eye, model and lane benches
   * - L1
     - The kit's ESD diodes hold an internal series resistance under 1 nohm, so the pad-to-vdd diode's current
       was left to round-off. The TIA output stepped by 2.4 mV at t = 0 with no change of light, and the LA
       output sat 40 mV off zero over the lead.
     - Serious
     - rs_int=0 on both diode instances of pad_esd, as the kit's own ESD variants instantiate them.
     - lane figure lead_offset_mv, project row lead_offset at every corner (at most 5 mV)
   * - L2
     - The sign-off took 161 CPU-minutes before the model was added, and a 2-core machine must finish CI
       within 120 minutes.
     - Serious
     - Faster benches (shorter transients, coarser bisections where the resolution was wasted, node sets for
       the lane's operating point), never fewer samples, corners, temperatures or bits.
     - ``make test`` prints its CPU time at the end (70.9 and 74.0 CPU-minutes in two runs on a clean clone)
   * - L3
     - Crossed corners at 20 uApp on the first lane's netlists.
     - None
     - No fault found at 20 uApp.
     - crossed-corner sweep (``make crossed``), recorded in the design notes
   * - L4
     - Every stepping method of the whole lane's operating point failed at ss, 1.71 V, -40 C, high R and C,
       10 uApp, and ngspice started the transient from an unconverged state without an error.
     - Serious
     - Every command bench fails when the last stepping method of an operating point gave up, and the lane's
       operating point starts from node sets taken from the front end's own operating point at that corner.
     - tools/lane.py (``operating_point_converged``, tests/test_lane.py); the recorded run of that case in
       the design notes
   * - M1
     - The eye scan cancels its own offset, because pi_e shares the code and every vote then has one sign.
     - Serious
     - Bursts: the integrator is loaded with its mean, both paths' vote inputs are frozen while the
       integrator's value keeps being added, and the lock detector is masked.
     - logic bench cases ``eye_scan_p300`` and ``eye_scan_m300`` (scanned edges within one code of the model's eye, integrator within 2 LSB, no error in 10^5 bits after the scan), model bench row scan_width with the scan run before the 10^6-bit count (row model_errors)
   * - M2
     - A lane code taken from a 300 ppm run lands anywhere on the eye.
     - Serious
     - A separate hand-off run at the lane's own conditions hands the rounded mean code and the trims.
     - lane bench (model hand-off, rows prbs_tt and prbs at every corner), row model_agreement
   * - M3
     - The gearbox would capture rxd where the deserialiser changes it.
     - Serious
     - The gearbox captures on the falling edge of clk_div.
     - logic bench; the flow (``flow/run.sh``) takes the deser bench's earliest and latest word change as the
       input delays (rows flow_violations, flow_setup and flow_hold)
   * - M4
     - A model that hands each word's samples to the CDR within the word has too short a loop delay.
     - Minor
     - The model delivers each 8-bit load at the clk_div edge through the real RTL gearbox.
     - logic bench case ``vote_delay``
   * - M5
     - A clip after gain and poles overstates the eye by 17 %.
     - Minor
     - The LA output is a tanh with the swing fitted from a block measurement at each corner.
     - row model_agreement
   * - M6
     - A self-synchronising PRBS7 checker counts one bit error three times.
     - Minor
     - After synchronising, the checker compares against a free-running reference.
     - logic bench case ``single_error``, tests/test_rtl.py
   * - M7
     - pi_decode's reset jumps the code, and a sequencer retry or soft reset would reopen DR6.
     - Minor
     - Partial resets clear only the CDR's accumulator and target, and pi_decode takes the pin reset only.
     - logic bench case ``retry_from_40``
   * - S1
     - The pad's diode to vdd sat on the signal input only, so vdd ripple entered as a differential current
       (141 to 612 uA/V referred to the input at 1 to 2 GHz).
     - Serious
     - The same pad_esd on the dummy input. The TIA's loads, booster resistors and sink mirror still turned
       ripple into a differential signal (368 uA/V at 2 GHz at tt), so the TIA takes its supply through a 5 ohm,
       100 pF filter.
     - supply bench, project row supply_rejection at every corner and at -40 and 85 C (at most 200 uA/V)
   * - S2
     - No decoupling, an ideal supply and one rail for the whole slice. Behind one bond wire the tt lane gave 16
       errors in 272 bits.
     - Serious
     - Separate pins for the front end and the clock path, 600 pF of damped decoupling on each rail, every pin
       behind its own bond wire in the lane, rx_logic's inputs on the clock path's ground and one ground strap
       (the ground bounce is in the design notes).
     - lane bench on its supply network at every corner (rows prbs_tt, prbs, prbs_10ua, energy, lead_offset,
       model_agreement, edge_samples), project row supply_ripple (at most 10 mV)
   * - S3
     - The ESD network would not protect the pad: two small diodes, a filler, no rail clamp.
     - Serious
     - The pad's 200 fF spent on two diodes of 408 um perimeter, the same pad on the dummy input, an
       RC-triggered 6000 um ESD nfet clamp on each rail pair.
     - esd bench, project row esd_gate (at most 4 V); pad capacitance over the corners is pending
       (pad_capacitance)
   * - S4
     - The booster's current ran through single via2 cuts at 2.6 to 3.8 times the kit's limit.
     - Serious
     - met3 tabs and risers with 9 to 12 via2 at each transition of the RB current.
     - current table at fast, 85 C in the design notes (44 % of the limit at most)
   * - S5
     - The noise figure left out the input devices' gate resistance.
     - Serious
     - M1 and MB fingers contacted at both ends, about 190 ohm a finger left.
     - recorded frontend run at fast, 85 C with that resistance (1.016 uA against 0.980 uA without), design
       notes
   * - S6
     - No guard ring around the input devices or the cell.
     - Serious
     - A ptap ring around the sinks, MB and M1 of both sides and one around the cell, both tied to vss.
     - tests/test_layout.py (each ring closed and enclosing its devices), signoff/tia.toml DRC and LVS
   * - S7
     - The model run's 5 % supply step fell inside the first eye scan, outside ERRORS and BITS, and part of
       each count sat at the ramp's end temperature.
     - Serious
     - The step and the ramp start from the word where the training code clears the counters. The ramp runs
       over the bits counted and the step comes at 45 % of them, and the model fails unless it lands in
       counted, unfrozen words.
     - model bench (rows model_errors and model_bits, each run at least 10^6 bits), tests/test_model.py (a step
       at 150 us fails)
   * - S8
     - Lock was a balanced vote total that noise reaches, and nothing acted when it dropped.
     - Serious
     - Lock also needs at most 1 in 16 of the edge samples between equal data bits to disagree (LOCK_QUAL), and
       is cleared after 32 words with no transition. TRACK falls back to ACQUIRE with a status bit and a count
       of losses, and the training code polls lock during the count and relocks.
     - logic bench cases no_light, light_loss and the cdr unit bench (random data, zeros)
   * - S9
     - The model's noise was integrated to 2 GHz, 14 to 46 % low.
     - Serious
     - noise_v integrated to where the density above 100 MHz has fallen 20 dB (6.0, 4.8 and 7.5 GHz), the band
       printed with each model run. Supply-induced clock jitter from the lane's vdd_ck ripple.
     - model bench, tests/test_block_params.py (band integral on a known spectrum)
   * - S10
     - The model's agreement compared eye height only, so a timing error would pass.
     - Serious
     - The lane compares the LA output's zero crossings against ck_i with the model's at the same code.
     - lane bench, row model_timing (at most 20 ps)
   * - S11
     - Windows ended when a count equalled its last value, so a smaller value written late let it wrap.
     - Serious
     - Every window and time-out in cdr, seq and offset_cal ends by greater-or-equal.
     - logic bench case window_writes (LOCK_CFG, SETTLE_CFG and CAL_CFG written smaller mid-window)
   * - S13
     - The sampler resolved slowly at small inputs, worst at ss and -40 C, and the model had no
       metastability.
     - Serious
     - The sampler_time bench measures the decision time at 20 to 0.2 mV, and the model takes that table,
       counts a decision after its deadline as a wrong bit or vote and prints the rate. The latch pairs are lvt
       (regeneration time 109 to 38 ps at ss, -40 C).
     - sampler_time bench (stretch row sampler_decide_1mv at every corner, -40 and 85 C), model bench
       (late_data_rate, late_edge_rate)
   * - S12
     - CI's clean-clone run took 185.0 CPU-minutes and 42 minutes on 8 cores.
     - Serious
     - Faster benches, never fewer corners, samples, temperatures or bits. Step ceilings and settling saved
       about 22 CPU-minutes, which clkbuf's real load spent again. The deserialiser's flops have 12
       transistors instead of 20, pytest runs beside the sign-off, the supply bench solves its operating point
       once, and the lane's transient starts without node sets on the logic model's source-only nodes. The
       block runs that the lane and the model bench once shared went with R3.
     - ``make test`` prints its CPU time. Open: 189.5 CPU-minutes and 28.1 minutes in the clean-clone run of
       885189c with nothing else on the machine, with the lane at ten points and every bench running its own
       block decks (earlier runs of 233 to 253 CPU-minutes were measured beside other work), pending item
       ci_time
   * - S minor
     - No wire load on the vbn lines or the clock inputs, an ideal 165 fF on clkbuf in the clock benches, the
       energy figure without rx_logic, M1 and MB interdigitated rather than common-centroid, no end dummies on
       the sink rows, 43 fF of Magic's met4 over the dummy MIM, antenna rules not stated.
     - Minor
     - Wire loads on vbn_* and the clock inputs in rx_slice, the clock benches loaded with the samplers and
       flops they drive, rx_logic's power from the routed block, M1 common-centroid and MB in A B B A order,
       end dummies on every sink row, a 2 um met4 strip over the dummy MIM, the antenna ratios in the README.
     - pi bench and block measurements, flow bench (power_mw), datasheet energy table, tests/test_layout.py
   * - S minor 2
     - A stale 2.53 mV trim step in the logic bench's listed misses, cells derated and nets not, a reset bench
       with a power-up reset only, ERRORS's clearing unstated, old check counts, untested -3 dB searches, the
       trim budget's misses unlisted.
     - Minor
     - Listed misses from the parameter file, 5 % net derate in the SDC, soft and pin resets mid-run, the
       ERRORS row, counts from this run, a known-answer test, pending item trim_budget.
     - logic and reset benches, flow bench, tests/test_bandwidth_search.py, pending item trim_budget
   * - R1
     - Nothing held the chip's ground against the photodiode's return: driving it read 4,536 uA/V at 1 GHz
       (slow, 85 C), and the lane left out the logic's 25 mW while rx_logic's inputs loaded vss_ck.
     - Serious
     - The photodiode's cathode sits on a module land biased from a pd_bias pin (pd_filter, damped). The
       dummy's source (pd_match) returns its photodiode share to the land by its own pad and bond wire and its
       trace share to a quiet-ground pin. rx_logic has its own vdd_dig and vss_dig with 1.8 nF, a clamp, a
       diode tie and 3 pF behind 15 ohm to vss_ck, and the words cross through buffers on its rails. The lane
       draws the logic's current from the routed block's power on those pins. The supply bench drives every
       supply and ground pin and the package ground in turn.
     - supply bench (row supply_rejection, pending: the package ground and, at slow, every front-end and
       clock pin miss 200 uA/V, attempts in the notes), lane (row ground_bounce at every corner, energy with
       the logic's current), tests/test_channel.py (the dummy's match at 1 MHz), tests/test_supply.py and
       tests/test_supply_post.py
   * - R2
     - The ESD row passed on 0.5 ohm per pad diode, and with the kit's 1.11 ohm a positive zap put 4.31 V on
       MB's gate at slow.
     - Serious
     - A second stage in pad_esd (about 10 ohm of poly and small secondary diodes at the TIA's input) on both
       inputs, every diode at the kit's ESD-diode resistance scaled by perimeter, pin_esd on pd_bias,
       dummy_return and quiet_ground, and zaps into the new pins and into the clock path's and the logic's
       supply pins against vss_fe.
     - esd bench (row esd_gate at every corner), frontend bench (bandwidth and noise with the resistor in the
       netlist)
   * - R3
     - The lane and the model bench copied each other's block runs from build/block_runs, and the model typed
       the lane's vdd_ck ripple from an older run.
     - Serious
     - The store went. Every bench runs its own decks in its own run folder, and the model states its vdd_ck
       ripple as the 10 mVpp that the supply_ripple row allows.
     - tests/test_block_params.py (each run in its own folder), tests/test_model.py (supply jitter from the
       stated ripple), the model and lane benches
   * - R minor
     - The ripple row at the corners' own temperatures only, vdd_ck's rejection with the samplers' clocks held
       low, no zaps against the clock domain's pins.
     - Minor
     - supply_ripple at -40 and 85 C as well, eight tones on vdd_ck and vss_ck with the samplers clocked by the
       slice's own interpolators and clock buffers, zaps into vdd_ck, vss_ck, vdd_dig and vss_dig.
     - lane (row supply_ripple at every corner, -40 and 85 C), supply bench, esd bench
   * - R4
     - The sensitivity was estimated at each corner's own temperature only, at the hand-off code, with nominal
       offsets and no supply or ground interference, while the model's eye at 10 uApp read 12 % high.
     - Serious
     - The estimate moved to the lane, which runs at -40 and 85 C at every corner. It averages the rate over
       +-2 codes of CDR dither, takes 12 mV of residual offset (the sampler_offset row's limit) on the worse
       side, and takes off every margin the interference that the lane's own pin waveforms give through its
       .ac of each pin, at the sampling instants. Each term is printed. The model's eye is judged against the
       lane's at 10 uApp.
     - lane (row sensitivity at -40 and 85 C at every corner, pending at the fast corner: three attempts in
       the notes; row model_agreement_10ua), tests/test_interference.py, tests/test_model.py
   * - R5
     - CI's time was quoted from runs made beside other work.
     - Minor
     - CI's time is measured on a clean clone with nothing else on the machine and quoted with its commit in
       the README.
     - ``make test`` prints its CPU time at its end: the clean-clone runs of 1df5167 and 3fec643 took 169.6 and
       170.0 CPU-minutes in 24.7 and 25.4 minutes on 8 cores, with one site of padding in the flow's placement
       (another run of 3fec643 on a slower machine state took 199.6), and that of 06bffba 174.0 CPU-minutes in
       25.2 minutes
   * - R minor 2
     - A quiet limit of 0 removed the exit from TRACK, lock was held through any freeze, the model's supply
       step left the front end's input current out, the plots named a run folder, and the datasheet had no
       area by block or simulated logic power.
     - Minor
     - A write of 0 sets the quiet limit to 32, the no-signal check runs during freeze and freeze is limited
       to 512 words, the step adds the front end's measured low-frequency supply current, the plots name their
       commit, ``make area`` gives the area by block and ``make logic-power`` the routed logic's power in
       TRACK.
     - logic bench (cases quiet_zero, freeze_dark, freeze_limit), model bench (step_input_ua),
       tests/test_block_params.py, tests/test_area.py, tests/test_logic_power.py
   * - R minor 3
     - The reference clock read "CML levels"; INL holds for the benches' sine, and a square clock of twice its
       amplitude misses 40 ps at fast.
     - Minor
     - Conditions, ports and INL rows name the sine.
     - pi bench (pi_inl)
   * - R6
     - Each of the TIA's gate bars had its nitride cut drawn as the bar, 0.08 or 0.09 um round its contacts
       against licon.15's 0.1 um (30 places), and the sign-off's DRC does not apply that rule.
     - Serious
     - The nitride cut reaches 0.1 um past each bar's contacts.
     - tests/test_layout.py (test_nitride_cut_encloses_poly_contacts), signoff's drc and lvs of the tia
