Model: the front end's share of the supply step
------------------------------------------------

Figures are from ``signoff sim signoff/klarit.toml model --corner C`` at tt, slow and fast, block parameters
from the schematic of every block except the TIA, which is its extracted layout (C only). ``before_C`` ran the
tree at 6e283c6 and ``model_C`` the tree with the changes below, both in their own run folders.

- **The supply step moved only the clock.** The 5 % step inside the count shifted the clock path's delay by
  clock_delay_vdd_ps_per_v, while the front end also turns its supply into an input-referred current that the
  model left out. The front-end block deck now runs an .ac from 1 to 500 MHz with the source on its supply,
  and the photocurrent's response at the same points. The worst magnitude over the deck's midband
  transimpedance is the new parameter fe_supply_a_per_v, signed against the photocurrent at 1 MHz. At the step
  the model adds that current times the step to the front end's input, where the offset loop removes it as it
  removes any slow offset, and prints it as step_input_ua.

  ====== ================= ============= =================== ===================
  corner fe_supply_a_per_v worst at      phase at 1 MHz      step_input_ua
  ====== ================= ============= =================== ===================
  tt     9.90 uA/V         500 MHz       -4.5 degrees        -0.89 (+300 ppm),
                                                             +0.89 (-300 ppm)
  slow   35.0 uA/V         395 MHz       -5.6 degrees        +3.15 (both runs)
  fast   22.2 uA/V         500 MHz       -3.8 degrees        -2.00 (both runs)
  ====== ================= ============= =================== ===================

  Both runs at every corner still count 0 errors in 1,000,224 bits each, with lock at 6.64 us and the same
  scanned width (24, 23 and 24 codes). The tt -300 ppm run's narrowest scan went from 24 to 25 codes, and the
  slow corner's estimated late-data rate rose from 1.0e-25 to 3.9e-18.
- **The supply's share turns in phase inside the sweep.** At slow it falls from 5.2 uA/V at 1 MHz to
  1.4 uA/V near 17 MHz, turns through about 78 degrees against the photocurrent and rises to 35 uA/V at
  395 MHz, back within 7 degrees of the low end's phase (tt behaves alike, 5.6 uA/V at 1 MHz). The step takes
  the worst magnitude with the low end's sign. A low-end phase within 30 degrees of quadrature fails the
  measurement, because it gives no sign.
- **The block deck reads more than the supply bench.** The review's 2.5 to 19 uA/V comes from the supply bench,
  where vdd_fe has its decoupling and bond wires. The block deck drives the whole front end from an ideal
  source, so its 35 uA/V at slow is the larger and safer figure for the model.
- **The logic bench's parameter file predates the current decks.** ``tests/cases/model_tt.params`` holds
  noise_v 18.76 mV and zt_ohm 17164.1 ohm, where ``make params`` on this tree writes 18.10 mV and
  17161.7 ohm. Only the new fe_supply_a_per_v line (9.90 uA/V, the same in both runs) was added to it, so the
  logic bench's other inputs are unchanged.
