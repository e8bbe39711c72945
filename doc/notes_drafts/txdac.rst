TX bias and modulation DACs
---------------------------

The bias and modulation DACs are two instances of ``spice/tx_dac.sp``, a 7-bit binary-weighted current sink of
0.1 mA a code. Bit k is a row of 2^(k+1) half cells in parallel, each half cell an nfet_01v8 current source on
vbn (w=10, l=1, 50 uA), an nfet_01v8 code switch driven straight from the vdd-level code bit, and an
nfet_g5v0d10v5 cascode (w=3, l=0.5) to the output. Only the cascodes touch the cathode pad, so only they are
thick-oxide. The switch sits between the source and the cascode, so the sources' gates never move with the
code. Each DAC makes its own cascode gate (vcas) from vbn: a half-cell copy of vbn feeds a PMOS mirror into a
diode-connected half-cell cascode whose source is lifted by 5.6 kohm of res_high_po.

``spice/tx_bias.sp`` turns the slice's 50 uA reference into vbn. The reference current flows through one half
cell of the DAC (source, switch held on, cascode on its own copy of the vcas circuit), with the source's gate
taken from the cascode's drain. Every DAC cell therefore copies the reference at the same drain voltages, so
the steps hold to 0.1 mA over process and temperature without a cascoded mirror. One vbn, behind 10 kohm and
1.8 pF, serves both DACs.

The tx_dac bench steps each DAC over its 128 codes with its output held at 0.7 V (the other DAC at its nominal
code) and then steps bias plus modulation upward in 0.1 mA steps, alternating between the two DACs, into the
cathode of a VCSEL whose anode sits on the corner's vddh. That sweep stops at 16 mA, the top of the VCSEL
model's range, so a compliance of 16 mA means that every step up to 16 mA stayed within 5 % of its codes. Until
the rate-equation model is in the bench library the bench uses a stand-in (1.5 V junction at 14 mA, ideality 2,
60 ohm and 0.5 nH).

.. list-table:: tx_dac bench at commit e38d531 (schematic, VCSEL stand-in)
   :header-rows: 1

   * - Corner
     - Temperature
     - Backward steps
     - INL (LSB)
     - Worst code error at 0.7 V (%)
     - Compliance (mA)
     - Cathode at 16 mA (V)
   * - tt
     - -40 C
     - 0
     - 0.0055
     - 0.23
     - 16
     - 0.837
   * - tt
     - 85 C
     - 0
     - 0.025
     - 0.49
     - 16
     - 0.830
   * - slow
     - -40 C
     - 0
     - 0.0059
     - 0.25
     - 16
     - 0.676
   * - slow
     - 85 C
     - 0
     - 0.030
     - 0.61
     - 16
     - 0.676
   * - fast
     - -40 C
     - 0
     - 0.0058
     - 0.26
     - 16
     - 0.998
   * - fast
     - 85 C
     - 0
     - 0.025
     - 0.48
     - 16
     - 0.986

The INL is systematic only, since the bench runs no mismatch samples. With the sweep taken on to 25.4 mA in a
scratch copy of the same deck, the sum held within 5 % up to 22.6 mA at slow, -40 C (cathode 0.33 V) and 20.0 mA
at slow, 85 C (cathode 0.48 V). At ss, vdd 1.71 V, vcas sits 0.16 to 0.17 V under vdd, which is the tightest
headroom in the block (operating point of the same runs).

- **The reference found a dead operating point.** The first bench at slow, -40 C read a full scale of 0.105 mA
  and a compliance of 0 mA (tx_dac bench, schematic), while tt and fast read 12.68 mA. The ideal 50 uA source
  drove iref to about 3.5 kV, where the model's vcas copy stopped working and the reference cell could not sink
  its current. A small start-up device (xsu in tx_bias) now lifts vcas from iref in that state and is off in
  normal operation. With it alone the run converged to the right point but needed gmin stepping at every sweep
  point (78 s at slow, -40 C). The bench's reference is now modelled as the PMOS copy that it is, giving out as
  iref nears vdd, and each corner takes 5 to 20 s.
- **The first cascodes loaded the pad with about 2 pF.** At 5 uA/um (w=10 per half cell) the bias DAC's output
  read 1.75 pF at 3.3 V and 2.6 pF at 0.8 V (scratch .ac at tt, 85 C, code 30), against 0.8 pF for the whole
  output of tx_out. Narrower cascodes need a higher vcas, and vcas must stay under vdd at ss. With w=2 and the
  source lift cut to about 0.19 V, the current sources fell into triode, and the cascode's output resistance
  went with them. Compliance read 0 mA at every corner at 85 C, because the first step, with the cathode near
  2 V, already read more than 5 % high (tx_dac bench, schematic). Wider current sources (w=20) to lower their
  Vdsat needed gmin stepping at most sweep points at fast, -40 C and ran past 100 s. The cascodes are now w=3
  (17 uA/um) with the 0.25 V lift, which holds the rows and reads 0.55 pF at 3.3 V and 0.88 pF at 0.8 V in the
  same .ac. That is still above a DAC's share of the output budget, so the cathode's pole must be checked in
  tx_out with this DAC on the pad.
