Photodiode return and the dummy's source
----------------------------------------

The photodiode's cathode sits on a land of the module, decoupled by 1 nF to the package ground and biased from
the pd_bias pin through ``spice/pd_filter.sp``. The dummy input's source is ``spice/pd_match.sp``: a 0.250 pF
MIM returned by its own pad and bond wire (dummy_return) to the land, and a 0.500 pF MIM returned to the
quiet-ground pin, which is bonded beside the trace's return. Each MIM has its top plate on the dummy input and
its bottom plate on the return pin, so the bottom plate's parasitic loads the pin and not the TIA. The TIA no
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
  are now turned. The sizes follow the kit's 2 fF/um2 on (w + 0.15 um)^2, 11.03 and 15.66 um a side, and at
  tt the dummy matches the channel's 250 fF to the land and 500 fF to the package ground at 1 MHz within 1 %
  (the channel test).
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
slow, 85 C, dummy returned as now    6.1      62        338       752      1551
slow, 85 C, dummy on chip to vss_fe  47       470       2332      4496     7729
slow, 85 C, land share on pd_bias    29       293       1382      2762     5630
tt, 27 C, dummy returned as now      0.05     5.3       114       468      1890
tt, 27 C, dummy on chip to vss_fe    47       470       2351      4502     7413
===================================  =======  ========  ========  =======  =======

The returns as drawn cut the package ground's input current 4 to 8 times at slow, 85 C. The residual there
below 100 MHz is the MIM's capacitance corner, about 13 % high at slow, against a photodiode and a trace that
do not move with the die. At tt the low-frequency match is near exact. Above a few hundred megahertz the
dummy's lumped capacitors behind 1 nH no longer follow the distributed trace and the photodiode's 20 ohm
and 1 nH, so the figure passes 200 uA/V from about 300 MHz at slow and 650 MHz at tt. No row judges this case
yet.
