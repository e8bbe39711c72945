Sensitivity over temperature
----------------------------

The sensitivity row is now judged on the lane bench at -40 and 85 C at every corner, because the lane is the
one bench that holds everything the estimate needs at the same point: the model's parameters from its own block
decks, the code and trims that it runs, and the movement of every supply and ground pin. The estimate takes the
model's noise-free data samples at the lane's code (``samples_lock.txt`` or ``samples_centre.txt``) and adds three
deterministic terms, each printed by the lane:

- **Residual offset after trim.** 12 mV at the sampler, the sampler_offset row's limit, on the worse side. The
  lane runs no mismatch, and every mismatch sample of the sampler bench must hold that limit at every corner,
  so the limit bounds the residual without the lane reading the sampler bench's results.
- **CDR dither.** The rate is averaged over the codes from -2 to +2 about the lane's code. The loop dithers by
  one code between bursts in lock.
- **Supply and ground interference.** The lane drives a zero-valued current source on each of its six supply
  and ground pins in turn with an .ac from 1 MHz to 10 GHz on its own deck, before its transient. Solving the
  six cases together gives the LA output per volt on each pin's node with the other nodes held, so pins that
  move each other on the die are not counted twice. Each pin's waveform from the transient (17 words of the
  compared window, taken as one period) goes through its transfer, the six responses are summed, and the
  largest magnitude at the data-sampling instants comes off every margin in the LA's linear output.
  ``interference_ua`` prints it over the model's midband transimpedance.

The model bench no longer prints an estimate, and the bathtub plot takes the lane's rate against code.

- **The fast corner at 85 C misses 20 uApp.** The lane at fast, 85 C (scratch run ``s21_fast85``, extracted
  TIA) estimates 22.12 uApp. Without the terms it is 18.19 uApp, with the offset alone 19.83, with the
  interference alone (1.15 uA at the sampling instants, 14.6 mV in the linear output) 20.48, and with the
  dither alone 18.19. The noise is the larger part. The front end's output noise density at fast, 85 C rises
  from 226 nV/rtHz at 0.5 GHz to 309 at 2 GHz, where the transfer is 2.5 dB down, and 40 % of the noise power
  lies above 2 GHz (12.5 mV to 2 GHz, 16.7 mV to the model's 7.2 GHz band). The specification's noise row
  integrates to 2 GHz and reads 0.98 uA there, while the band that reaches the sampler gives 1.31 uA.
- **The interference comes through vss_fe.** Of the six pins, vss_fe carries almost all of it (1.27 uA of its
  own peak at fast, 85 C). The chip's grounds move 5.5 mV against the package at fast, 85 C, and the input and
  dummy sides differ in their capacitance to the package by about 50 fF at 2.5 GHz (about 750 uA/V on vss_fe's
  node from 2 to 3 GHz), the mismatch that keeps supply_rejection pending.
- **At tt the row holds.** The lane at 10 uApp (scratch run ``s21_tt10``) estimates 16.79, 15.09 and 17.48 uApp
  at 27, -40 and 85 C, with 0.47, 0.66 and 0.34 uA of interference. The model's eye at 10 uApp is 160.66 mV
  against the lane's 155.74 mV, 3.16 %, which the new row model_agreement_10ua holds to 20 %.

Three attempts at fast, 85 C, each a lane run from the same header and netlist (scratch runs ``att1`` to
``att3``):

- **1 pF between the clock path's and the logic's grounds instead of 3 pF.** The analog grounds moved 9.0 mV
  instead of 5.5 mV, the interference rose to 1.94 uA and the estimate to 23.70 uApp. The word buffers' edge
  current then returns through the bond wires.
- **No capacitor between the two grounds.** The grounds moved 15.7 mV, the interference was 2.18 uA at the
  sampling instants and the estimate 24.18 uApp.
- **The logic's current at its simulated TRACK bound.** With the data share of the logic current model at
  9.57 mW (18.41 mW in all, the propagated figure of the routed netlist in TRACK) instead of 16.2 mW, the
  logic's ground moved 42.7 mV instead of 57.6 mV, but the analog grounds still moved 5.5 mV, and the estimate
  read 22.10 uApp. The lane keeps the vectorless figure.

A fixed pole that narrows the fast corner's noise band also narrows the slow corner's signal band: a pole at
3 GHz at fast lies near 2.2 GHz at slow, where the poly's +20 % and the capacitors' +13 % move it, and takes
the slow corner's bandwidth from 1.379 to about 1.17 GHz, under the 1.3 GHz row. The remaining routes are a
bandwidth trim set at start-up, so the fast corner runs near the slow corner's band, and a dummy capacitance
trimmed by the logic against the photodiode's, which would also close supply_rejection. The row stays in
``signoff/pending`` with its best figure.
