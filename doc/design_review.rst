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
     - la_eye bench (row la_eye); the settle case from reset waits for the logic bench (pending item logic)
   * - DR5
     - An eye scan with the CDR frozen walks out of the eye in 0.4 us at 300 ppm.
     - Serious
     - Hold only the proportional path, keep the integrator tracking, add the scan offset after the accumulator,
       count scan errors in their own window.
     - pending items model and training_code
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
     - lane bench (trims of the nominal samplers); pending item model for the hand-over
   * - DR9
     - la_eye without the loop or the sampler load cuts M1 off at 500 uApp.
     - Minor
     - The bench includes the offset loop and four samplers and starts at the mean-photocurrent operating point.
     - la_eye bench
   * - DR10
     - Eye agreement would compare a noisy model with a silent lane.
     - Minor
     - Compare on the lane's own pattern and phase with the model's noise and jitter off.
     - pending row model_agreement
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
     - offset_loop input pair of 100 um2. Its mirror still gives 7.2 mV sigma in a scratch mismatch run, so
       the target stays open (pending item loop_offset), and the model run with a drawn loop offset waits for
       the model (pending item model)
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
     - pending items model and training_code
   * - R2.3
     - Gain, bandwidth and noise rows can pass on the schematic TIA, and nothing gates its DRC or LVS.
     - Serious
     - A configuration of kind analog for the TIA with its dummy side, and frontend and lane decks that include
       the netlist extracted in that run and fail without it.
     - pending items tia_layout and tia_extracted
