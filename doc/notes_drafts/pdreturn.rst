Photodiode return and the dummy's source
----------------------------------------

The photodiode's cathode sits on a land of the module, decoupled by 1 nF to the package ground and biased from
the pd_bias pin through ``spice/pd_filter.sp``. The dummy input's source is ``spice/pd_match.sp``. A 0.2625 pF
MIM behind 20 ohm of poly returns by its own pad and bond wire (dummy_return) to the land, and a ladder of
0.493 and 0.057 pF of MIM behind 46.0 and a further 11.4 ohm of poly returns to the quiet-ground pin, which is
bonded beside the trace's return. Each MIM has its top plate on the dummy input's side and its bottom plate on
the return pin, so the bottom plate's parasitic loads the pin and not the TIA. The TIA no
longer holds a capacitor of its own on the dummy input. In the benches without bond wires both returns, the
land and the package ground all sit on the bench ground.

The photodiode's reverse bias at 500 uApp (mean 322 uA) with vdd_fe at 1.71 V is 0.85 V at slow, 85 C
(xrf reads 562 ohm) with the pad at 0.68 V, and 0.90 V with the pad at 0.63 V. At tt xrf reads 497 ohm
(scratch deck of pd_filter, the 1 nH bond wire, the land's 1 nF and a 322 uA load, schematic). The whole front
end with its bond wires at slow, 85 C and 322 uA holds the pad at 0.628 V and the land at 1.528 V, which is
0.90 V of reverse bias (package-ground scratch deck, extracted TIA).

- **The dummy side was counted twice.** The TIA still carried its 0.75 pF dummy MIM (xcd) to vss while the
  slice had gained pd_match, so the dummy input would have seen 1.5 pF against the signal input's 0.75 pF.
  xcd and its MIM, its met3 plate and the strap extension that reached it are gone from the TIA and its
  layout. ``signoff run signoff/tia.toml`` passes DRC, LVS, the tia bench and the planted fault on the new
  layout, and the cell is 3795 um2.
- **pd_match's plates faced the wrong way.** The first cut put the bottom plate of both MIMs on the dummy
  input, where its parasitic to the substrate adds to the TIA's input and not to the signal side. The plates
  are now turned. Every MIM is sized from the kit's 2 fF/um2 on (w + 0.15 um)^2.
- **The bias node rang with the bond wire.** The filter's bare 20 pF gate capacitor, the 1 nH pd_bias bond wire
  and the land's 1 nF form a series loop with about 7 ohm of surge impedance, and the 500 ohm filter resistor
  hardly damps it. The on-chip node read a 156 ohm peak at 1.15 GHz at slow, 85 C (scratch AC deck, schematic).
  The capacitor now sits behind rdamp, 100 squares of met1 (about 12 ohm), and the node's impedance rises
  without a peak from 30 MHz to the value of rdamp at 20 GHz at slow, tt and fast, 85 C. At fast and tt,
  -40 C a flat maximum of 9.7 and 10.2 ohm remains near 1.6 and 2.8 GHz.
- **The first filter resistor left too little bias.** About 1 kohm (l = 7 um) left 0.68 V of reverse bias at
  slow, 85 C with the pad at 0.68 V (scratch deck). l = 3 um gives 0.85 V.

Package ground against the bench reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch deck drives the package ground (trace return, the land's decoupling and the far end of the
quiet-ground bond together) against the bench reference, to which the slice's supply and ground bond wires
(1 nH and 0.1 ohm each) return. It holds the channel, both pad_esd, pd_match, pd_filter, the supply filter,
the extracted TIA, the LA, the offset loop, the bias, both rail decaps and clamps, the ground strap and four
samplers on the clock rails. The figure is the differential LA output over the transimpedance at the same
frequency, at 12.9 uA mean photocurrent.

===================================  =======  ========  ========  =======  =======
uA/V at                              10 MHz   100 MHz   500 MHz   1 GHz    2 GHz
===================================  =======  ========  ========  =======  =======
slow, 85 C, first split, no loss     6.1      62        338       752      1551
slow, 85 C, dummy on chip to vss_fe  47       470       2332      4496     7729
slow, 85 C, land share on pd_bias    29       293       1382      2762     5630
tt, 27 C, first split, no loss       0.05     5.3       114       468      1890
tt, 27 C, dummy on chip to vss_fe    47       470       2351      4502     7413
===================================  =======  ========  ========  =======  =======

The first split (0.250 pF to the land and 0.500 pF to the quiet ground, no resistors) cut the package ground's
input current 4 to 8 times at slow, 85 C. The residual there below 100 MHz is the MIM's capacitance corner, about
13 % high at slow, against a photodiode and a trace that do not move with the die. At tt the low-frequency match
is near exact. Above a few hundred megahertz the dummy's lumped capacitors behind 1 nH no longer follow the
distributed trace and the photodiode's 20 ohm and 1 nH, so the figure passes 200 uA/V from about 300 MHz at slow
and 650 MHz at tt. No row judges this case yet.

Matching the package ground at high frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply_rejection row holds the package-ground case to 200 uA/V referred to the input from 1 MHz to 2 GHz.
Seen from the pad, the trace and photodiode look like 0.75 pF behind about 1.5 nH and 14 to 20 ohm of loss
that rises with frequency. That needs 2.44 mS of conductance at 2 GHz, where the photocurrent reaches the pad
with a gain of 1.32 (passive deck of the channel, pd_filter and the dummy with both pads held, tt, 27 C,
schematic). The first split has 0.1 ohm of loss in each bond wire and nothing else. All figures below come
from the package-ground scratch deck (extracted TIA, schematic elsewhere) in uA/V at 12.9 uA mean photocurrent.

==========================================  ======  =======  =======  =====  =====  =====
Dummy's source, corner                      10 MHz  100 MHz  500 MHz  1 GHz  2 GHz  worst
==========================================  ======  =======  =======  =====  =====  =====
1. 20 ohm ahead of the land MIM, slow 85    6.1     62       331      701    1364   1364
1. same, tt 27                              0.0     4.8      102      419    1725   1725
1. same, fast -40                           5.7     57       310      754    2205   2205
1. same, fast 85                            5.7     57       306      746    2184   2184
2. all on the land, MIM, slow 85            7.1     71       382      732    733    855
2. same, tt 27                              1.4     9.7      66       121    273    273
2. same, fast -40                           5.0     49       245      504    1149   1149
2. same with wire loads, fast 85            4.8     46       222      455    1018   1018
3. all but 63 fF on the land, MOS, slow 85  2.1     20       115      195    19     197
3. same, tt 27                              2.3     22       121      208    258    258
3. same, fast -40                           2.4     22       122      234    517    517
3. same, fast 85                            2.3     21       120      208    344    344
4. split with loss, slow 85                 11.0    110      547      939    622    991
4. same, tt 27                              4.3     43       214      320    107    320
4. same, fast -40                           2.0     20       106      303    1080   1080
4. same, fast 85                            2.0     20       105      299    1015   1015
==========================================  ======  =======  =======  =====  =====  =====

- **A resistor for the photodiode's 20 ohm alone does little.** Attempt 1 puts 20 ohm of res_generic_po
  (w = 4 um, l = 1.64 um) ahead of the land's 0.250 pF and keeps the 0.500 pF on the quiet ground. The
  conductance it adds is 20 ohm times the square of a quarter of the capacitance, while most of the signal's
  loss sits ahead of the trace's 0.5 pF, so 2 GHz falls only from 1890 to 1725 at tt.
- **Two 1 nH bonds carry less inductive rise than the trace.** With 0.25 pF on one bond and 0.5 pF on the other
  the dummy's capacitance rises by 1 nH times the sum of the squares of the shares, which is 20 % short of what
  the trace and photodiode give. One bond carrying everything covers it, and a resistor ladder then sets the
  loss. A fit at tt over 1 MHz to 2 GHz put 0.707 pF behind 19.7 ohm and 0.068 pF behind a further 41.6 ohm,
  all on the land, with 3.3 % more capacitance than the signal's 750 fF because the rise is still short.
  Attempt 2 is that ladder in MIM and res_generic_po. It reads 273 at tt but 855 at slow and 1149 at fast,
  because the MIM moves +13 % and -12.7 % and the poly -20 % to +21 % over the corners and temperatures.
- **A MOS gate moves far less than the MIM.** A pfet_01v8_lvt (w = 5 um, l = 0.5 um) with its gate on the
  dummy input and its well on the land, at the 1.07 to 1.22 V that the land leaves across it at 12.9 uA, reads
  191.1 to 200.3 fF against 197.3 fF at tt, 27 C over the three corners at -40 and 85 C (AC deck of one unit,
  schematic), so -3.1 % to +1.5 %. Attempt 3 puts 30 and 7 such units on the two rungs of the ladder
  (22.4 and 11.4 ohm, fitted for the least worst case over slow 85 C, tt and fast -40 C) and 63 fF of MIM on
  the quiet ground. It reads 197 at slow, 85 C, but 258 at tt and 517 at fast, -40 C.
- **No passive match removes the corner spread at 2 GHz.** For any network of resistors and capacitors whose
  resistors track, a fractional change of every resistor moves the admittance by the network's conductance times
  that fraction. The kit's poly moves -20 % to +21 %, which gives 0.2 x 2.44 mS / 1.32, about 370 uA/V at
  2 GHz and 68 uA/V at 1 GHz, whatever the ladder. The MIM's 13 % alone gives about 0.13 x 2 pi f x 0.75 pF,
  which passes 200 uA/V near 330 MHz. The least worst case the passive deck finds over slow 85 C, tt and
  fast -40 C is about 345 uA/V with MOS capacitors and about 1180 uA/V with MIM.
- **The MOS match is not taken.** Its capacitance follows the land's voltage (165.7 fF per unit with 0.9 V across
  it at slow, -40 C, the land's level at 322 uA mean), so the match moves with the signal. In every bench without
  bond wires the land return sits on the bench ground, where the gate sits above its well and reads 32 to 68 fF
  per unit (the same AC deck with 0.9 to 1.22 V the other way), so those benches would need the land return held
  at the land's voltage. A thin gate between two pads would also need primary protection on the dummy return pad.
  pd_match therefore kept attempt 2 with 3 and 1 fF of estimated wire load on its plates. With those it read 7.3,
  74, 394, 756 and 759 at slow, 85 C (worst 883 at 1.42 GHz), 1.5, 12, 78, 145 and 275 at tt, 27 C, 4.8, 46, 233,
  480 and 1113 at fast, -40 C, and 4.8, 46, 222, 455 and 1018 at fast, 85 C. Against the first split it was
  better from about 300 MHz up at tt and at 2 GHz at slow, and worse at slow below 1 GHz (394 against 338 at 500
  MHz). The frontend bench with it read 88.13 dBOhm, 1.458 GHz and 0.897 uA at slow, 85 C and 82.09 dBOhm, 2.259
  GHz and 0.981 uA at fast, 85 C (schematic of the blocks around the TIA).
- **The split works once the trace's share carries loss of its own.** Attempt 4 keeps the planned split. The
  photodiode's share is 0.2625 pF of MIM behind 20 ohm of res_generic_po (w = 4 um, l = 1.64 um) on the land.
  The trace's share is a ladder on the quiet ground, 0.493 pF behind 46.0 ohm (l = 3.76 um) and 0.057 pF
  behind a further 11.4 ohm (l = 0.93 um). The plates carry 2, 3 and 1 fF of estimated wire load. The sizes
  come from a fit on the passive deck's data over slow 85 C, tt and fast -40 C, with the land's share held
  between 0.25 and 0.2625 pF and the quiet ground's between 0.45 and 0.55 pF, and both shares end at the top of
  their ranges. In the package-ground scratch deck it reads 1080 at worst (fast, -40 C, 2 GHz) against 1113 for
  attempt 2 with its wire loads. It is worse than attempt 2 below 1 GHz at slow and tt (547 against 394 at
  500 MHz at slow, 214 against 78 at tt) and better at 2 GHz at slow and fast (622 against 759 at slow).
  pd_match now holds attempt 4, because it keeps the planned returns at no cost in the worst case. At tt and
  1 MHz the dummy reads 265 fF to the land and 554 fF to the quiet ground against the channel's 250 and 500 fF
  (the channel test). The frontend bench with it reads 88.13 dBOhm, 1.459 GHz and 0.899 uA at slow, 85 C and
  82.09 dBOhm, 2.260 GHz and 0.985 uA at fast, 85 C (schematic of the blocks around the TIA).
- **More capacitance on the land only moves the worst case.** Letting the land's share reach 0.275 pF, the fit
  puts 0.274 pF there and 0.499 and 0.052 pF behind 41.4 and 11.1 ohm on the quiet ground. The scratch deck
  reads 1078 at slow, 85 C (1.26 GHz), 391 at tt, 1038 at fast, -40 C and 950 at fast, 85 C. The worst is the
  same as attempt 4's and the land's share sits further from the photodiode's, so it is not taken.
- **A trim or a matching trace is what remains.** A trim that the logic sets would need a switched MIM bank of
  about +-0.1 pF in steps of 8 fF on the land capacitor and the ladder's resistors in steps of about 3 % over
  +-20 %, a calibration that drives or measures the package ground, and switches whose on-resistance is counted
  in the ladder. A dummy trace on the module, built like the signal's and ending in a capacitor of the
  photodiode's size on the land, would follow the trace's loss and delay without a trim.
