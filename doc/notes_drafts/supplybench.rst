Supply bench
------------

``benches/supply.sp`` simulates the whole slice (``rx_slice``) with every supply and ground pin behind its own
bond wire of 1 nH and 0.1 ohm. pd_bias and dummy_return are bonded to the photodiode's land and quiet_ground to
the package ground, which also takes the trace's return and the land's 1 nF. The codes, trims and loop controls
are tied to vdd_dig or vss_dig through 1 kohm, as rx_logic drives them. The .ac drives vdd_fe, vss_fe, vdd_ck,
vss_ck, vdd_dig, vss_dig and the package ground in turn against the bench ground, and each case is read as the
differential LA output over the transimpedance from 1 MHz to 2 GHz.

A transient then runs the quadrature clocks through the slice's own interpolators and clock buffers (code 8,
opposite full trims, so every sampler decides the same way each cycle). Four tones of 10 mV at 208, 583, 1167
and 1958 MHz are put first on vdd_ck and then on vss_ck. ``tools/supply_post.py`` reads each tone over a
24 ns window by a least-squares lock-in with the offset and a linear drift removed. The window holds whole
periods of every tone and of the 125 MHz word clock, and no two tones differ or add up to a multiple of
500 MHz. The row's figure is the worst of all .ac cases and all tones.

Figures below come from the schematic of every block except the TIA, which is its extracted layout (C only)
with its own 0.75 pF dummy MIM still in place.

- **The photodiode bias filter resonates with its bond wire.** Every case except the logic's rails peaked at
  the .ac point at 1.00 GHz. The package ground read 1,033 and 1,655 uA/V at tt (-40 and 85 C), 4,091 and
  3,932 uA/V at slow and 2,425 and 2,210 uA/V at fast, and vdd_fe, vss_fe, vdd_ck and vss_ck read 254 to
  443 uA/V at tt, 937 to 1,091 uA/V at slow and 524 to 643 uA/V at fast (``signoff sim`` of the supply
  bench at each corner). The 20 pF of ``pd_filter`` returns to vss_fe and
  reaches the land through the 1 nH pd_bias bond, a series resonance near 1.1 GHz that only 0.1 ohm and the
  capacitor's channel resistance damp, so any movement of the chip against the package rings the land. The
  bench's 40 points a decade under-read the peak: a sweep of 100 points a decade read 2,100 uA/V at 1,025 MHz
  for the package case with the TIA's dummy MIM removed (tt, 85 C). With
  that capacitor removed the package case read 468 uA/V at 1 GHz instead of 1,733, the TIA's dummy MIM removed
  in both (tt, 85 C, the bench's netlist from ``build/supplybench_tt`` edited by hand and run as .ac alone with
  100 points a decade from 100 MHz). The capacitor placed behind 300 ohm
  of res_high_po (w=2.85, l=1.35) between the filter node and the pin gives the same figures as removing it
  (467 uA/V at 1 GHz), and the module's 1 nF still filters the land. This change is proposed for
  ``pd_filter`` and is not in the slice.
- **The dummy's returns lack the loss of the trace and the photodiode.** With the filter isolated and the
  TIA's dummy MIM removed, the package case still rises to 1,986 uA/V at 2 GHz and vdd_fe to 521 uA/V (tt,
  85 C, same .ac runs). Keeping the TIA's MIM does not change the picture (1,930 against 1,988 uA/V with the
  filter capacitor removed). The quiet MIM at 0.4 and 0.6 pF gave 348 and 341 uA/V at 500 MHz against 112 at
  0.5 pF, so its value is right and the miss is one of phase. The trace and the photodiode each carry about
  20 ohm in series with their capacitance, while the dummy's MIMs return through 0.1 ohm bonds. Three
  attempts followed, each with the filter isolated, without the TIA's MIM and with a resistor of
  res_generic_l1 (w=2) in series with the MIMs of ``pd_match``:

  ==================================  ==============  =============
  Series resistance                   Package, 2 GHz  vdd_fe, 2 GHz
  ==================================  ==============  =============
  20 ohm with both MIMs (l=3.1)       1,155 uA/V      303 uA/V
  20 ohm land, 40 ohm quiet (l=6.2)   764 uA/V        201 uA/V
  20 ohm land, 80 ohm quiet (l=12.4)  1,229 uA/V      322 uA/V
  ==================================  ==============  =============

  None meets 200 uA/V. The next candidate, not yet tried, is the quiet return's 1 nH bond against the much
  smaller series inductance of the trace seen from the pad. These changes are proposed for ``pd_match`` and are
  not in the slice.
- **The clock buffers sit at their trip point in the .ac.** Their inputs are AC-coupled and self-biased, so
  the operating point of the .ac holds ck_i at 0.85 to 0.87 V at tt and the samplers half on. The clocked
  transient reads within 16 % of the .ac at 208, 583 and 1958 MHz and lower at 1167 MHz (tt, 85 C, vdd_ck:
  75.0, 44.6, 28.9 and 353.8 uA/V against 69.3, 44.6, 40.2 and 350.1 uA/V from the .ac), so the running
  samplers add no path of their own above the ground's.
- **The bench takes about five minutes of CPU per corner and temperature.** ngspice 45 spends 48 to 65 s
  only setting up the slice, a time that grows with the square of the transistor count (0.7, 3.6 and 15 s for
  10, 40 and 80 flip-flops alone), and each of the eight .ac sweeps repeats the operating point by dynamic
  gmin stepping (9 to 11 s). The 58 ns transient takes the rest, about 100 s. ``signoff sim`` used 308, 351
  and 293 CPU-seconds a run at tt, slow and fast on the shared machine, against a target of about 120 s.

The bench on the merged design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slice now holds pd_match's split ladder, the damped pd_filter, protection on the new pins, the word buffers
and the logic's decoupling, and the TIA's layout no longer has its own dummy MIM. Figures below come from the
schematic of every block except the TIA, which is its extracted layout (C only), from ``signoff sim`` of the
supply bench at slow and tt, 85 C. The .ac figures were the same to four digits before and after the changes
to the bench described below.

===================  ======================  ======================
Case                 slow, 85 C              tt, 85 C
===================  ======================  ======================
vdd_fe               276.7 uA/V, 1262 MHz    95.3 uA/V, 1125 MHz
vss_fe               260.1 uA/V, 1337 MHz    88.6 uA/V, 1125 MHz
vdd_ck               276.5 uA/V, 1262 MHz    96.4 uA/V, 1125 MHz
vss_ck               258.3 uA/V, 1337 MHz    88.0 uA/V, 1125 MHz
vdd_dig              86.3 uA/V, 2000 MHz     16.7 uA/V, 1589 MHz
vss_dig              85.5 uA/V, 2000 MHz     16.5 uA/V, 1589 MHz
package ground       984.9 uA/V, 1262 MHz    346.6 uA/V, 1062 MHz
vdd_ck, clocked      273.8 uA/V, 1175 MHz    95.8 uA/V, 1175 MHz
vss_ck, clocked      249.2 uA/V, 1150 MHz    88.6 uA/V, 1150 MHz
===================  ======================  ======================

The damped filter removed the sharp peak at 1 GHz, and every case but the logic's rails now peaks between 1.06
and 1.34 GHz. The package ground still misses 200 uA/V at both corners, and at slow every supply and ground
pin of the front end and the clock path misses it too.

- **The operating point, not the setup, held the CPU time.** A profile of the bench's own netlist at slow,
  85 C put the parse and subcircuit expansion at 5 to 6 s, each operating point at 9 to 13 s (1,725 Newton
  iterations of dynamic gmin stepping, after a singular matrix on the first iteration) and the 58 ns transient
  at about 165 s. Direct Newton iteration also failed with node sets on the six rails and 500 iterations, so
  the whole slice reaches its operating point only by gmin stepping, which each of the eight .ac sweeps and
  the transient repeated. The bench is now a command bench (``tools/supply.py``). It solves the operating
  point once in a deck of its own and starts every later analysis from node sets on every node, except the
  nodes that only bench sources touch, where KLU takes none. Each start then needs 7 iterations. Note that
  a load with node sets took about 0.2 s against 5 ms without, so each start still costs 1.7 s.
- **One window holds both tone sets only at 40 ns.** A clock's mixing product of one tone must miss every
  other tone, so no two tones may differ or add up to a multiple of 500 MHz, and no tone may lie on a
  harmonic of the 125 MHz word clock. On the 24 ns grid that leaves five usable tones. A 40 ns window holds
  whole periods of the word clock and eight tones: 200, 575, 1175 and 1950 MHz on vdd_ck and 225, 600, 1150
  and 1975 MHz on vss_ck. The lock-in fits all eight at once. The transient is 46 ns against 58 ns.
- **Eight tones of 10 mV compressed.** In one window they read 71.5, 166.9, 253.9 and 184.6 uA/V on vdd_ck,
  against 73.6, 178.7, 269.3 and 202.3 uA/V with the four vdd_ck tones alone, and 76.8, 182.5, 273.8 and
  206.8 uA/V with eight tones of 5 mV (slow, 85 C, scratch runs of the bench's netlist). The .ac reads
  274 uA/V at 1175 MHz. Every tone is now 5 mV, so the eight peak at 40 mV as the four of 10 mV did.
- **A 20 ps step is enough.** The transient's step was held at its 10 ps print step. At 20 ps the tones read
  within 1.3 % of the 10 ps run (184.6 against 187.0 uA/V at 1950 MHz, the largest difference) and the
  transient took 87 s against about 130 s (same scratch runs).
- **40 points a decade still find the peak.** With the damped filter a sweep of 100 points a decade read every
  case within 0.1 % of 40 points (package ground 985.6 uA/V at 1233 MHz against 984.9 uA/V at 1262 MHz,
  slow, 85 C, .ac from node sets of the bench's netlist), so the bench keeps 40.

The CPU time of ``signoff sim`` (user and system, from ``/usr/bin/time``) with the load average of the 8-core
machine over each run:

=============  =================  ==============  =================  ==============
Corner         Before, CPU-s      Load            After, CPU-s       Load
=============  =================  ==============  =================  ==============
slow, 85 C     261                4.0 to 15.9     107                8.9 to 5.3
tt, 85 C       259                4.0 to 15.9     114                8.9 to 5.2
slow, -40 C    not run                            119                3.0 to 3.9
fast, -40 C    not run                            140                3.0 to 3.6
=============  =================  ==============  =================  ==============

The new bench converged at slow, -40 C, where the whole lane needs a walk in temperature. There it reads
1,013 uA/V on the package ground at 1262 MHz and 269.0 and 246.7 uA/V clocked on vdd_ck and vss_ck. At
fast, -40 C every case but the clocked ones peaks at the sweep's end, 2 GHz (package ground 907.4 uA/V,
vdd_fe 279.6 uA/V), and the clocked cases read 254.0 and 255.1 uA/V at 1950 and 1975 MHz.
