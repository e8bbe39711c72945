Bench run time without shared block runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **The block run store is removed.** ``run_deck`` in ``tools/block_params.py`` no longer keeps finished runs
  in ``build/block_runs`` and no longer copies a log or data file into a later bench. The digests, the locks,
  the ``NAME.reused`` files and the header written without ``ipp`` went with it, together with their tests.
  Benches share no results and write no cache (design review, R3 in "Review of the supply, protection and lock
  work"), because a copied run reports figures that its bench never simulated and books them at 0 CPU-s. Every
  bench now simulates each block deck in its own run folder. The lane's model parameters therefore come from
  the lane's own block runs, and a second sign-off in the same tree simulates every deck again. A deck that
  fails or leaves out one of its data files still stops the bench.
- **Decks keep every subcircuit.** Dropping the subcircuits that a deck does not instantiate served only to
  keep a fault in one block out of the other decks' digests. The LA deck with all 32 subcircuits (951 lines)
  and with its own 8 (249 lines) took 3.52 and 3.48 CPU-s, and 3.33 and 3.36 CPU-s in a second pair of runs
  (tt, ``wt_store_parse``), so each deck is now written with the whole netlist.
- **Supply-induced jitter from a stated ripple.** The model took its vdd_ck ripple from the lane of the
  clean-clone run of 8cb3b78 (2.690, 3.065 and 2.897 mVpp at tt, slow and fast), a figure of another run typed
  into the model. ``model/assumptions.svh`` now states 10 mVpp at every corner, the most that the supply_ripple
  row allows. We chose this bound over a measurement because the model bench simulates the blocks alone and has
  no supply network to measure, while every lane that passes stays inside the bound. The supply share of the
  clock jitter grows from 0.206 to 0.765 ps rms at tt (1.021 to 1.259 ps with the bench clock), and reads
  0.983 ps at slow and 0.553 ps at fast (1.402 and 1.143 ps with the bench clock).
- **The model rows still hold.** ``signoff sim signoff/klarit.toml model`` after the change, with the TIA's
  extracted layout and the other blocks from the schematic (``wt_store_model_*_after``), against tt before it
  (``wt_store_model_tt_before``):

  ============  ======  =========  =========  ==========  ===========
  run           errors  bits       lock_time  scan_width  sensitivity
  ============  ======  =========  =========  ==========  ===========
  tt, before    0       1,000,224  6.64 us    24 codes    15.17 uApp
  tt            0       1,000,224  6.64 us    22 codes    15.17 uApp
  slow          0       1,000,224  6.64 us    23 codes    14.27 uApp
  fast          0       1,000,224  6.64 us    22 codes    15.01 uApp
  ============  ======  =========  =========  ==========  ===========

  The scan at tt narrows by two codes in its -300 ppm run. The sensitivity does not move, because the estimate
  is taken at the hand-off code, where the data's slope and so the jitter's share of the noise are near zero.
- **What the removal costs.** Before the change the model bench at tt took 138.6 CPU-s (user and system of
  ``signoff sim``) with an empty store (``wt_store_model_tt_before``) and 10.7 CPU-s when run again with all six
  decks copied from the store (``wt_store_model_tt_before_reuse``). After it the bench takes 147.1, 145.3 and
  133.5 CPU-s at tt, slow and fast, of which the block decks take 137.2, 136.3 and 124.7. The clock deck is
  about half of that (60 to 68 CPU-s), then sampler_time (21 to 28), deser (16 to 19), frontend (12 to 16),
  sampler (10 to 12) and la (4 to 5). The tt run does the same work as the first run before the change, and
  the 6 % between them is the machine, which carried a load of about 8 on its 8 cores throughout.
- In ``make test`` the store skipped the decks of whichever of the model and lane benches came second at each
  corner, and the four decks of the lane's 10 uApp run that do not depend on the photocurrent. From the runs
  above these come to about 515 CPU-s, or 8.6 CPU-minutes a run, measured beside other work. The planted faults
  run in a copy of the project and are left out of this figure. ci_time stays open in ``signoff/pending``.
