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
