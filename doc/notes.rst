Design notes
============

Each entry is a design failure met while building the lane: what failed, its cause and its fix. Figures name
the run that made them and come from the schematic unless said otherwise.

Channel and pad
---------------

- **ngspice reads no PWL file.** ``pwl file=`` fails with "parameter value out of range", in LTspice mode
  too. ``tools/stimulus.py`` now writes the PWL as continuation lines that a deck includes after its source
  line.
- **wrdata repeats time stamps.** At breakpoints ngspice takes femtosecond steps that print as equal times, and
  a strict check of rising time rejected real output. The measurement code keeps the last sample of equal times
  and rejects only time that runs backwards.
- **Skin branches reaching down to DC.** With the skin-effect R-L branches starting at low frequency the
  trace's impedance was about 360 ohm at 10 MHz. The branches now start at 1 GHz, and a flat 18 ohm carries
  the low-frequency loss.
- **2 dB at 1 GHz in 25 ps is not a low-loss line.** A 25 ps, 50 ohm line has only 7.9 ohm of reactance at
  1 GHz, so about 25 ohm of series resistance is needed. The trace reads about 107 ohm and 48 ps at 1 GHz, and
  50 ohm and 25 ps are its high-frequency values. This follows from the channel's figures and is kept.
- **ESD diode current was round-off.** The kit's diodes carry an internal series resistance below 1 nohm, and
  the current of pad_esd's diode_pd2nw_05v5 across it was left to round-off. A deck of the channel, pad_esd and
  30 ohm to 0.653 V, fed 12.88 uA, delivered 14.76 uA in the operating point at tt and 11.6 to 15.3 uA in the
  transient that followed (5.8 to 16.0 uA at slow). With rs_int=0 on both diodes, as the kit's own ESD variants
  instantiate them, the same deck delivers 12.88 uA in both analyses at tt, slow and fast, and pad_ff is
  unchanged (200.2, 229.0 and 172.1 fF). The lane's lead offset is now a project row.
- **Pad capacitance moved with the corner.** pad_esd read 200 fF at tt (channel bench, ``pad_ff``), 229 fF at
  slow and 172 fF at fast, outside 200 fF +-10 %, because its MIM moves +-11.5 % and the diode junctions +-21 %
  in the same direction. A MOS gate follows the oxide thickness of the process corner instead, which moves the
  other way at slow. A thin-oxide lvt gate gave 212, 220 and 203 fF, but it sits in moderate inversion and read
  11 % more at the bench's 1.2 V than at the 0.65 V where the front end holds the pad. The gate of a native
  thick-oxide device (nfet_03v3_nvt, 133 fF) in place of the MIM gives 199.9, 207.7 and 191.6 fF, and stays
  within 191.6 to 207.8 fF from 0.63 to 1.2 V and from -40 to 85 C. Its 3.3 V oxide sits behind the same
  diodes that protect the TIA's 1.8 V gates.

Supply network
--------------

The slice has two rail pairs. vdd_fe and vss_fe feed the pad protection, the TIA (through its supply filter),
the LA, the offset loop and the bias. vdd_ck and vss_ck feed the interpolators, clock buffers, samplers and
the deserialiser. Each rail pair has 600 pF of thin-oxide decoupling (``spice/decap.sp``), 200 pF bare and
400 pF behind a 2 ohm met1 resistor, and an RC-triggered rail clamp. In the lane every supply and ground pin
reaches the bench's source through its own 1 nH, 0.1 ohm bond wire, and the photodiode returns to the bench
ground. The two grounds meet at one met3 strap on chip.

- **A bare decap rings with the bond wires.** Two 1 nH wires and 300 pF resonate near 200 MHz with a Q near 15
  (29 ohm peak rail impedance, hand calculation), inside the band of clk_div and clk_word. Two thirds of the
  capacitance now sit behind a resistor near the wires' surge impedance, which holds the peak near 4 ohm while
  the bare third keeps the rail below 0.8 ohm at 1 and 2 GHz.
- **The TIA turned vdd ripple into a differential signal.** With the pad protection matched on both inputs the
  supply bench still read 368 uA/V at 2 GHz at tt (schematic), against 200 uA/V. With the TIA alone on a quiet
  rail it read 21.7 uA/V, so the path is the TIA's loads, booster resistors and sink mirror, whose ripple the
  signal and dummy inputs turn into different currents above 1 GHz because their source impedances differ. The
  TIA now takes its supply through ``spice/supply_filter.sp``, 5 ohm of met1 and 100 pF, which costs 20 mV of
  headroom. The bench then reads 26 to 59 uA/V over the corners and temperatures (schematic, before the pad
  protection and the TIA layout were final).
- **KLU can't take a node set on a bench supply node.** The node between a supply source and its bond wire has
  no diagonal entry, and the lane's transient stopped with "out of memory". Such nodes get no node set.
- **Ground bounce closed the eye by a third.** The first lane on the bond-wire supply (tt, code 11 and zero
  trims, schematic TIA) read an eye of 177 mV where the same netlist on an ideal supply read 278 mV. vss_fe moved
  38 mV peak to peak against the bench ground, mostly at 4 GHz, and the channel's capacitance to that ground
  turned the movement into input current on the signal side only. The cause was current that leaves one domain
  and returns through the other's bond wires: rx_logic's inputs on the words and the divided clocks were
  loaded to the bench ground (vss_ck moved 61 mV), and the samplers' kickback into the LA output, vcm and the
  bias lines cross between the domains. Runs to 40 ns sorted it out: vss_fe held to the bench ground gave 278
  mV, the clock rails ideal 256 mV, the grounds strapped alone 147 mV, rx_logic's loads on vss_ck alone 245 mV
  with 6 mV of bounce, and both 263 mV with 0.9 mV. rx_logic sits on the same die and shares the clock path's
  ground, so its inputs now load the words there, and the grounds meet at one strap, while each rail keeps its
  own pins and bond wires.

ESD protection
--------------

The input pad and the dummy input each carry the same pad_esd: a diode_pw2nd_05v5 to vss_fe and a
diode_pd2nw_05v5 to vdd_fe, each of 8 fingers of 0.5 x 25 um (100 um2, 408 um of perimeter), and a met4 strap
of two squares to the TIA. The native-gate filler is gone, so the whole pad capacitance is the two junctions.
Both diodes get the same perimeter because each carries the full zap in two of the four discharge cases. A
zap that reaches a rail leaves through the rail clamp.

The rail clamp (spice/rail_clamp.sp, ports ``vdd vss``) is an nfet_01v8_esd of 6000 um (w=20, l=0.18, nf=2,
m=150). One inverter (360 um pfet, 20 um nfet) drives its gate from an RC of 500 kohm of res_xhigh_po and a
2 pF MIM (1 us). The kit's combined models name the device ``sky130_fd_pr__nfet_01v8_esd`` (the per-corner
libraries call it esd_nfet_01v8). It has a single bin, l=0.16 to 0.187 um and w from 5.4 um.

benches/esd.sp discharges a 2 kV human-body-model pulse into the pad of the unpowered front end (PWL current,
1.33 A after 10 ns, 150 ns decay, run to 600 ns) in four cases: positive and negative against vss_fe and
against vdd_fe. vss_fe is the reference node throughout. In the vdd_fe cases the current returns into vdd_fe
and nothing else touches the reference, which is the same circuit as a grounded vdd_fe with vss_fe floating.
The deck holds both pad_esd instances, the TIA (``xtia``) behind its supply filter, the rail clamp and the
decoupling (bare=630, damped=1260, as in rx_slice). For every case it prints the pad peak against the return,
the rail peak (vdd_fe - vss_fe) and the worst gate-to-source, drain or bulk voltage of MB, M1, the input sink
and the control sink on either input, and ``gate_peak_v`` over all of them. Each case checks that its transient
reached 600 ns and quits with an error otherwise, and the figures are echoed only after all four cases have
run. A corner takes 4 to 10 s.

ESD figures
~~~~~~~~~~~

ESD bench, schematic TIA, diode series resistance estimate 0.5 ohm (``signoff sim`` of the esd bench):

================================  ======  ======  ======
Figure                            tt      slow    fast
================================  ======  ======  ======
pad, positive against vss_fe      3.44 V  3.51 V  3.41 V
pad, negative against vss_fe      1.48 V  1.45 V  1.51 V
pad, positive against vdd_fe      1.70 V  1.59 V  1.82 V
pad, negative against vdd_fe      3.22 V  3.37 V  3.09 V
rail, positive against vss_fe     1.74 V  1.93 V  1.59 V
rail, negative against vdd_fe     1.75 V  1.93 V  1.59 V
gate_peak_v                       3.44 V  3.51 V  3.41 V
================================  ======  ======  ======

The worst gate is MB's gate to vss_fe in the positive zap to vss_fe, with the control sink's gate to drain
0.002 V lower and M1's gate 0.05 V lower. In the negative zap to vdd_fe, M1's gate to source and MB's gate to
drain reach 3.15, 3.28 and 3.05 V. The extracted TIA of the layout before its repair gives the same gate_peak_v at tt.

Pad capacitance (channel bench, pad_ff at 100 MHz with the pad at 0.65 V): 199.1,
227.6 and 167.7 fF at tt, slow and fast.

Rail clamp alone on an ideal supply at the corner's vdd (clamp deck): 0.040 uA of
leakage at tt, 0.082 uA at slow and 0.010 uA at fast, and 13.0 uA at ff, 1.89 V, 85 C, which no sign-off
corner covers. With 50 mV of 1 GHz or 2 GHz ripple on vdd the clamp gate rises by at most 16 mV. On the
unpowered rail with the 600 pF decoupling and a 1.33 A pulse  the gate passes
1 V 2.5 to 2.9 ns after the edge starts, the rail peaks at 1.75, 1.93 and 1.60 V, and the gate is still high
at 600 ns.

Front end with this pad on both inputs (frontend bench, schematic TIA with its 0.75 pF dummy MIM, 85 C): noise 0.946, 0.921 and 0.970 uA, bandwidth 2.01, 1.61 and 2.53 GHz at tt, slow and
fast.

ESD failures and attempts
~~~~~~~~~~~~~~~~~~~~~~~~~

- **Pad capacitance outside 200 fF +-10 % over the corners.** Junction capacitance follows the capacitance
  corner and the temperature together (slow is ss, high C and 85 C), so both diodes move the same way. Three
  attempts, all with the pad at 0.65 V (pad deck):

  - equal perimeter, 8 + 8 fingers of 0.5 x 25 um: 199.5, 227.7 and 168.4 fF (+14.1 %, -15.6 %), kept;
  - pd2nw-heavy, 3 pw2nd and 9 pd2nw fingers of 1 x 20 um: 188.1, 212.1 and 161.3 fF (+12.8 %, -14.2 %);
  - both diodes as pd2nw, the one to vss_fe in an n-well on the pad, whose well to substrate junction adds to
    it: 253.8, 282.3 and 221.0 fF before scaling (+11.2 %, -12.9 %).

  The native gate held the pad within 192 to 208 fF only because its oxide moves against the junctions at
  slow. The dummy input carries the same pad, so the spread is common to both inputs.
- **The pad was measured at 1.2 V.** The front end holds the pad at 0.653, 0.632 and 0.676 V at tt, slow and
  fast (frontend bench operating point). benches/channel.sp now biases the pad at
  0.65 V. With equal diodes the figure moves by 2 % between the two.
- **The kit's pw2nd diode stops the time step at 0.1 V forward.** A diode_pw2nd_05v5 with a perimeter, driven
  slowly through 0.1 V forward through 1 kohm, fails with "Timestep too small" at every corner
  . With perim=0 it passes, and pd2nw passes. 0.1 V is FC times the sidewall's php
  of 0.2 V. In the negative zap to vss_fe at slow the dummy pad drifts through it. pad_esd's xdn now carries its
  sidewall as 14 um2 of area, which gives the same capacitance at 0.65 V. pad_ff moved from 199.5 to 199.1 fF
  at tt.
- **The unpowered offset loop stalled the transient.** With the loop, the LA and the bias in the deck, the
  negative zap to vss_fe at slow ran at femtosecond steps from about 240 ns and then stopped with "Timestep too
  small" (8 minutes with method=gear, and rshunt=1e12 crawled the same way). Without the loop it finishes in
  seconds. The bench holds ctlp near vss_fe through the loop's 500 ohm and 40 pF, and ctln and vbn_tia through
  10 kohm, which is the worst case for the sink gates. The LA and the bias are left out. Their paths between the
  rails would only lower the rail peak.
- **Rail clamp of 4000 um.** The first clamp let the decoupled rail reach 2.18, 2.43 and 1.97 V at tt, slow and
  fast. 6000 um gives 1.75, 1.93 and 1.60 V.
- **Series resistor with a secondary stage, evaluated and not kept.** A res_generic_po of w=10 (4.8, 9.6 or
  19 ohm) from the pad to the TIA with small diodes at the TIA side (pw2nd 11 um2, pd2nw 10 um2, primaries cut by
  about 20 fF) lowers the gate peak at slow from 3.51 V to 3.15, 3.02 and 2.92 V, and with the larger diode
  resistance below from 4.32 V to 3.58 V (9.6 ohm) and 3.32 V (19 ohm). The input noise at 85 C falls slightly
  (slow 0.921 to 0.916, 0.912 and 0.904 uA), but the front-end bandwidth falls at every corner, at slow from
  1.61 to 1.56, 1.51 and 1.41 GHz, and at tt from 2.01 to 1.87 GHz with 9.6 ohm (before the supply filter
  was added to the ESD bench). The strap is kept while the diode resistance estimate holds.

How far the models hold at ESD currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's diode models are ideal exponentials at these currents. With rs_int=0 they hold no series resistance,
and their high-injection knee (ik) lies far above an ampere for these areas. A drawn diode holds the
spreading resistance of its well and its contacts. We estimated it at 200 ohm um of perimeter, which is
0.5 ohm for 408 um, and pass it to the ESD bench through pad_esd's ``well_ohm``. That sets rs_int to the
estimate times the area, because the kit divides rs_int by the area, and every other bench keeps 0. The kit's
own _esd diode variants put 1.11 ohm in series with a diode of unstated size. The gate figure follows this
value closely: gate_peak_v is 2.78, 2.85 and 2.75 V with none and 4.25, 4.31 and 4.21 V with
1.11 ohm at tt, slow and fast. The estimate needs the drawn diode and a measured or
foundry figure before the margin can be trusted.

The nfet_01v8_esd model is BSIM4 with its drain ballast in the sheet resistance. It has no snapback, no second
breakdown and no heating, so the clamp is simulated as an MOS channel only. That is how an RC-triggered clamp
is meant to conduct, but its failure current is not known from the model. The clamp's own gate, the inverter
and the decoupling gates see the rail peak (at most 1.93 V) and are not judged by any figure. The bench starts
from zero charge and leaves out the bond pad's plate capacitance and the package.

TIA
---

- **Noise of 1.31 uA at 85 C on the first cut.** RD was 500 ohm, M1 ran at 1 mA and the booster at 0.8 mA with
  RB of 440 ohm. The booster's channel noise times the input capacitance gave 0.59 uA per side and the input
  sink about 0.4 uA per side. M1 was brought down to about 0.7 mA with RD of 750 ohm, the booster up to
  1.25 mA, the sink degenerated, and drains were shared on M1 and MB. Shrinking the sink legs, which loads the
  input less, brought the noise to 0.92 to 0.97 uA. Sink legs of larger area made it worse (1.18 uA).
- **The booster loop gain of the first budget was 1.5.** At 0.8 mA, 12 mS and 125 ohm, gmB*RB falls short of
  3. The RB drop is the headroom left after the two gate-source drops, so RB went to 300 ohm and MB was widened.
  The loop gain at ss, 1.71 V, -40 C is 4.1 (frontend bench, schematic).
- **The input sink's range is far larger than its comment said.** The block measurement that holds the loop
  control at its limit finds 12.5 mA at tt, 9.0 mA at slow and 18.1 mA at fast, against the 400 uA the
  comment gave for full control. The comment now gives 400 uA with ctlp at the unit bias voltage, which is what the eight unit devices carry
  there, and the measured range with ctlp at vdd.
- **The TIA output pole limits its bandwidth.** With RD of 750 ohm, M1's drain and the first LA stage set the
  TIA-alone bandwidth. Two-finger devices with shared drains took it from 2.16 to 2.30 GHz at slow, 85 C.
- **A helper subcircuit inside a listed cell was defined twice.** signoff replaces only the listed cell, so a
  deck that includes the file defines the helper again. tia.sp is flat. pi.sp, clkbuf.sp and sampler.sp keep
  their helpers, and ngspice keeps the first definition, which is signoff's copy.
- **The noise design target of 0.9 uA at 85 C is missed.** The schematic TIA gives 0.942, 0.918 and 0.967 uA
  at tt, slow and fast (frontend bench with the schematic TIA), and the extracted TIA 0.96, 0.92 and 0.99 uA.
  At fast, 85 C the boosters give 32 % of the noise power, the first LA stage 12 %, the sink leg resistors
  12 %, M1 11 % and RD 10 %. Three attempts on the schematic:

  - MB at m=8 with RB near 270 ohm gave 0.933, 0.908 and 0.960 uA, 1 % better, with the TIA at 4.09 mA, over
    its 4 mA budget.
  - 12 sink legs instead of 15 (M1 at 0.53 mA) with RD near 940 ohm to hold the output common mode gave 0.845,
    0.816 and 0.871 uA, but the bandwidth at slow, 85 C fell to 1.445 GHz, below the 1.5 GHz design target,
    and part of the gain is only the narrower band.
  - The 12 legs with RD near 840 ohm and the larger booster gave 0.875, 0.847 and 0.903 uA at 3.94 mA and
    1.521 GHz at slow. From the drawn TIA's own shift between schematic and extraction it would read about
    0.925 uA and 1.43 GHz extracted. It was not drawn.

  The specification's 1.2 uA is met with margin.

TIA layout
----------

The TIA is drawn by ``layout/tia.py`` straight from the kit's layers, because the kit's KLayout PCells are
missing here. Its rows, from the bottom, are the vss strap with the reference hold capacitor CR, the reference
PMOS pair, the control sinks with MR1 in the middle, the sink legs in two rows with the reference leg RR in the
middle of the upper row, the sink transistors with MR4 in the middle, the boosters MB, the common-gate devices
M1, and the loads RB and RD under the vdd strap. The signal side lies left of the axis and the dummy side is
its mirror image. M1 is common-centroid (two two-finger units and two single fingers a side in a palindrome),
MB runs A B B A along one diffusion with shared vss sources, and RD and RB of both sides sit side by side about
the axis in one implant and rpm region. Each input is a met4 spine over field oxide, and the in and dummy ports
are met4 pins on the stubs that lead from the spines to the pad route and to the dummy MIM. One ptap ring
encloses the sinks, MR4, MB and M1 of both sides, and a second one runs round the cell. Shorted dummies stand at
the ends of M1, MB, the loads, both rows of sink legs, the sink transistors and the control sinks.

- **rpm spacing between the two rows of sink legs.** The rows were 0.8 um apart, and rpm needs 0.84 um of
  space (22 DRC errors). One rpm region now covers both rows.
- **nsdm spacing between separate diffusions.** M1's six units, MR4 beside the sink transistors and MR1 beside
  the control sinks left 0.35 um of nsdm space against 0.38 um. Each row has one nsdm region.
- **li enclosure of gate and tap contacts (li.5, li.6).** A gate bar's li stopped 0.04 um past its contacts,
  and MR4's single bar gave 0.042 um2 of li. The li now covers the whole bar, 0.33 um tall, and the whole tap.
- **MIM clearances (capm.2b, capm.11).** The sink line came within 0.6 um of CR on met3, and Magic counts the
  via3 of the vss straps as unrelated met3 within 1.34 um of the capm. The sink line now lands on CR's top
  plate on met4, the straps merge with CR's bottom plate, and their via3 keep 1.34 um from its capm.
- **A lone via stack was under the met3 minimum area.** Stacks through met3 are grown to 0.25 um2.
- **npc enclosure of gate-bar contacts (licon.15).** A gate bar's nitride cut was the bar itself, and the
  contacts centred in a bar stand 0.08 or 0.09 um from its ends against 0.1 um (30 places). The sign-off's
  KLayout deck and Magic's rules both passed it. The nitride cut now reaches 0.1 um past each bar's contacts,
  tests/test_layout.py checks the rule, and the extracted netlist is unchanged. The kit's KLayout deck with its
  front-end rules switched on (run with ``klayout -b`` on the GDS of ``make layout``) now finds no licon.15.
  The same run lists licon.7 at the 120 res_high_po contacts (a tap rule that the deck applies to every
  contact), licon.12 on three wide diffusions (it measures the whole diffusion, and each strip holds its own
  contact column), and nine m2.3ab, m3.3ab and m4.5ab pairs, each two collinear edges of one shape. The
  sign-off's decks report none of these.
- **LVS found the dummy side's M1 sources open.** The dummy spine ended below the M1 row's dummy bus. Both
  spines now reach the top bus, and LVS matches.
- **The first TIA bench read 1.39 GHz at slow, 85 C.** It held ctlp and ctln at vbn_tia, which runs 400 uA a
  side through the control sinks, M1 and RD and leaves M1 near triode at 85 C. In the lane the offset loop
  sets the control sinks near their 10 uA standing current, so the bench closes the loop around the whole LA,
  and the schematic gives 2.44 GHz there.

The first extracted netlist held 43 fF more on the dummy input than on the signal input. It was the met4 over
the dummy MIM's top plate, which Magic extracts beside the MIM although the plate screens it in silicon. Only a
2 um strip of met4 now crosses the plate, and the repaired layout holds 92.4 fF of wiring on the input and
99.1 fF on the dummy input.

The supply straps are sized for the TIA's current at 1 mV of drop. The vdd strap is met3, 3.5 um tall, with
its port at the axis, so RD and RB are at most two squares away (0.1 ohm). The boosters' 2.4 mA comes down
about 80 um of vss strap on each side, met3 and met4 in parallel 3.6 um wide at 0.047 ohm per square each,
which is 0.26 ohm for both sides together and about 0.7 mV. The legs and control sinks join lower down.

The layout was repaired for a dummy-input port, current density, gate resistance and guard rings. The dummy
input now has its own pad_esd in the parent, so the dummy MIM stands only for the photodiode and the trace
(0.25 and 0.5 pF) and shrinks from 21.6 to 19.18 um a side, 750 fF with the kit's area and perimeter terms. The
rows keep their order. What changed:

- M1 and MB fingers have gate bars at both ends. MB gets a second pair of in and dummy buses under its row, and
  M1 a second pair of gate buses under its row, each tapped by the input spine or the gate riser.
- M1 is placed common-centroid. Each side has two two-finger units and two single fingers in the order
  in(1) dummy(2) in(2) dummy(1) dummy(1) in(2) dummy(2) in(1), which is a palindrome, so both sides' gate
  centroids lie on the axis. Both sides have four drain strips, and the outputs read 22.8 and 20.5 fF.
- MB keeps its fourteen two-finger units on one diffusion with shared sources. Seven units a side can't be
  exactly common-centroid in one row, so the order is A B B A repeated (in, dummy, dummy, in, ...), which puts
  the centroids 0.18 um apart against 1.28 um for the old alternation.
- End dummies were added on the upper row of sink legs (one shorted leg at each end, tied to vss), on the sink
  transistors (a separate shorted single finger at each end, tied to the guard ring) and on the control sinks
  (a shorted vss finger at the end of each row's diffusion).
- One ptap ring encloses the sink transistors with MR4, MB and M1 of both sides, because the two sides are
  interleaved in the MB and M1 rows. It is tied to the MB vss bus on both sides. A second ring runs round the
  whole cell, 1.2 um outside everything else, and is tied to the vss strap by a met3 tongue. Both rings are
  tap, licon, li, mcon and met1 all the way round, and every wire that crosses them is on met2 or above.
- RB's current leaves the RB head through a 1.2 um met3 tab and runs across to the gate riser, now 1.2 um
  wide, which lands on the MB drain bus (now 1.4 um tall) with nine via2. The M1 gate buses hang on the riser
  and carry no DC current. RD's drop is 1.0 um of met3 with eight via2 at the head and six at the output bus.
- The dummy MIM's met4 is a 2 um strip along its near edge, because Magic reads met4 over the plate as
  capacitance to vss that the plate screens in silicon. The extracted dummy input now holds 99.1 fF of wiring
  against 92.4 fF on the input, where the old layout had 43 fF more on the dummy side.

TIA current density
~~~~~~~~~~~~~~~~~~~

The branch currents come from the operating point of the frontend bench at fast, 85 C with the extracted TIA
(``signoff sim signoff/klarit.toml frontend --corner fast --at temp=85``). The deck and netlist of that run were copied with a 0 V source in series
with each device class of each side , which reproduces its 5.484 mA of TIA
supply current. Per side: RB and MB 1.732 mA, RD and M1 0.944 mA, the input sink 0.939 mA and the control sink
17 uA. Cuts were counted from the via arrays that ``layout/tia.py`` draws. The limits are those of the kit's
technology LEF (sky130_fd_sc_hd__max.tlef) at 90 C: 0.29 mA per via1, 0.48 mA per via2 and via3, 0.36 mA per
mcon, 2.8 mA/um of met1 and met2 and 6.8 mA/um of met3 and met4.

============================================== ========= ====== ================= ===========
Transition or segment                          Current   Cuts   Per cut or um     Of limit
============================================== ========= ====== ================= ===========
vdd strap to RB top head, via2 / via1           1.732 mA  28/40  0.062 / 0.043     13 / 15 %
RB head, mcon                                   1.732 mA  48     0.036             10 %
RB bottom head to met3 tab, via1 / via2         1.732 mA  15/12  0.115 / 0.144     40 / 30 %
met3 tab, 1.7 um                                1.732 mA         1.02 mA/um        15 %
gate riser, met3 1.2 um                         1.732 mA         1.44 mA/um        21 %
riser to MB drain bus, via2                     1.732 mA  9      0.192             40 %
MB drain bus, met2 1.4 um                       1.732 mA         1.24 mA/um        44 %
MB drain strip to bus (2 fingers), via1         0.247 mA  4      0.062             21 %
MB drain or source strip, met1 0.29 um          0.247 mA         0.85 mA/um        30 %
MB drain strip, mcon                            0.247 mA  27     0.009             3 %
MB source strip to vss bus, via1                0.247 mA  9      0.027             9 %
vss bus, met2 3.0 um                            1.732 mA         0.58 mA/um        21 %
vss bus to strap, via2                          1.732 mA  49     0.035             7 %
vdd strap to RD top head, via2 / via1           0.944 mA  28/40  0.034 / 0.024     7 / 8 %
RD bottom head to met3 drop, via1 / via2        0.944 mA  15/8   0.063 / 0.118     22 / 25 %
RD drop, met3 1.0 um                            0.944 mA         0.94 mA/um        14 %
drop to output bus, via2                        0.944 mA  6      0.157             33 %
output bus, met2 1.2 um                         0.944 mA         0.79 mA/um        28 %
M1 drain strip to bus (2 fingers), via1         0.315 mA  3      0.105             36 %
M1 drain strip, met1 0.29 um                    0.315 mA         1.09 mA/um        39 %
M1 drain strip, mcon                            0.315 mA  27     0.012             3 %
M1 source strip to bus (1 finger), via1         0.157 mA  3      0.052             18 %
M1 source bus, met2 1.2 um                      0.944 mA         0.79 mA/um        28 %
M1 source bus to spine, via2 / via3             0.944 mA  6/6    0.157             33 %
input spine, met4 1.0 um                        0.944 mA         0.94 mA/um        14 %
spine to sink drain bus, via3 / via2            0.939 mA  16/16  0.059             12 %
sink drain bus, met2 3.2 um                     0.939 mA         0.29 mA/um        10 %
sink drain strip to bus (2 fingers), via1       0.125 mA  10     0.013             4 %
sink source strip to leg bus (2 fingers), via1  0.125 mA  1      0.125             43 %
sink source strip, met1 0.29 um                 0.125 mA         0.43 mA/um        15 %
leg riser at upper / lower leg bus, via2        0.438 mA  6/4    0.073 / 0.110     15 / 23 %
leg riser, met3 0.6 um                          0.438 mA         0.73 mA/um        11 %
leg head to leg bus (one leg), via1             0.063 mA  5      0.013             4 %
leg head, mcon                                  0.063 mA  12     0.005             1 %
============================================== ========= ====== ================= ===========

The worst are the MB drain bus at 44 %, the single via1 from each sink source strip at 43 % and the RB
transitions at 40 %. li has no current rule in the LEF, and licon is not rated there.

TIA gate resistance
~~~~~~~~~~~~~~~~~~~

A 10 um finger of 0.35 um poly is 28.6 squares, or 1377 ohm end to end at 48.2 ohm/sq (Magic's figure for
silicided poly). Contacted at both ends its distributed gate acts as R/12, 115 ohm. Each gate bar holds two
licon per two fingers on MB and on M1's two-finger units, and one licon on a single M1 finger, and Magic rates
a poly contact at 152 ohm. That is 152 ohm per finger at each end, or 76 ohm with both ends in parallel, so a
finger sees about 190 ohm. The one-ended fingers of the old layout saw 459 ohm, or about 610 ohm with their
contact.

The frontend deck of ``frontend_fast85`` was copied with a resistor in series with the gate of each of the 40
M1 and MB fingers of the extracted netlist (ngspice on the copied deck, never in the committed TIA).

================================== ============= =============== ==========
Run (frontend, fast, 85 C)          Gate per      Input noise     Bandwidth
                                    finger
================================== ============= =============== ==========
frontend_fast85 (signoff sim)       0             0.980 uA        2.254 GHz
rgate_114 (distributed gate only)   114 ohm       1.001 uA        2.287 GHz
rgate_190 (with the contacts)       190 ohm       1.016 uA        2.308 GHz
================================== ============= =============== ==========

The limit is 1.2 uA. The earlier one-ended layout gave 0.993 uA without and 1.090 uA with 459 ohm, in the
same bench before the dummy pad and the supply filter were added to it, so those two figures are not
comparable with the ones above.

TIA sign-off after the repair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/tia.toml`` ends in SIGNOFF PASS: Magic and KLayout DRC clean, LVS matched, the leg-via
fault caught by LVS. Its area figure is 6344 um2 (5513 um2 before, with the port change only), and its
wiring 390 fF. The tia_bandwidth row, from the extracted layout:

========= ========== ==========
Corner     -40 C      85 C
========= ========== ==========
tt         2.979 GHz  2.508 GHz
slow       2.328 GHz  2.020 GHz
fast       3.689 GHz  3.073 GHz
========= ========== ==========

Against the port change alone (same bench, old layout) the slow, 85 C figure fell from 2.144 to 2.020 GHz.
The second gate buses and the single-finger drains add capacitance: each booster output now holds 55 fF
(45 fF before), the outputs 22.8 and 20.5 fF (19 fF) and the input 92 fF (82 fF).

TIA antenna ratios
~~~~~~~~~~~~~~~~~~

signoff runs no antenna rules. Computed on ``build/layout/tia.gds`` layer by layer (each metal joined only
through the layers below it, pieces that reach source or drain diffusion skipped), the worst ratio of metal
area to connected gate area is 2.1 (vbn's met2 bus on MR1, sidewall ratio 2.6), then 1.0 for the M1 gate
buses on met2 and 0.54 for the MB input buses on met2. Poly reaches 1.3. Magic's own antennacheck on the same
GDS reports no violation. Every gate net inside the cell reaches a drain by met3 (gatep, gaten), met4 (in,
dummy) or met1 (sink, mirror), except the ports ctlp, ctln and vbn, whose routes the parent adds.

Failures met in the repair
~~~~~~~~~~~~~~~~~~~~~~~~~~

- **psdm spacing between the guard ring and the upper leg heads (psdm.1).** The ring's psdm came 0.3 um from
  the legs' psdm against 0.38 um. The ring moved up by 0.2 um.
- **The ring's tie shorted the leg bus to vss.** A met1-to-met3 stack from the ring's lower side to the vss
  strap left a met2 pad on the leg bus, which now comes up over the ring on met2 (LVS found legp and legn on
  vss). The ring is tied through the MB vss bus at its upright sides instead.
- **met1 and wide-met2 spacing at the leg landing (m1.2, met2.3b).** The sink source strips came 0.1 um from
  the pads of that tie, and the leg landing 0.2 um from the sink drain bus against 0.28 um for wide met2. The
  tie is gone, the sink row sits 0.2 um further from the ring, and the landing stops 0.3 um short of the drain
  bus.
- **met1 enclosure of mcon on the sink end dummy's bar (met1.5).** A single 0.3 um finger's bar is 0.33 um
  wide, and its met1 enclosed the contact by 0.05 um. The bar's met1 is widened by 0.06 um at each side.
- **The control row's end dummy gate was open on the signal side.** Its shorting li was placed from mirrored
  coordinates and missed the bar. It is now placed from the row's own coordinates.
- **The cell ring broke the mirror test on licon.** The ring is not centred on the axis, and its centred cut
  arrays left the core asymmetric. Cuts along its lower and upper sides now keep a pitch grid centred on x = 0.
- **The first current-sensing run read the wrong operating point.** Its copied deck lost the lines after
  ``.endc``, where the run sets vdd to the corner's 1.89 V, and read RB at 1.48 mA. The copy now keeps them, and
  its supply current equals the signoff sim run's.

Not done: the gate resistance of the sink transistors and of the control sinks was not estimated, and the noise
was run at fast, 85 C only. The TIA bench was not run with added gate resistance.

Limiting amplifier, offset loop and bias
----------------------------------------

- **A 48 mV static error at 322 uA.** Long pfet_01v8 mirror loads in the loop amplifier have a threshold near
  1 V, which put their drains below the input pair's source. pfet_01v8_lvt loads leave the pair 0.15 to 0.4 V,
  and the error is now 2 mV.
- **Closed-loop peaking of the offset loop.** With 20 kohm sense resistors and a 3 kohm, 20 pF zero the loop
  gain stayed flat above the zero and met the mirror poles near 5 to 8 MHz, giving 2.6 dB of peaking in normal
  mode and 12 dB in fast mode at fast, -40 C. The sense resistors are now 10 kohm, the zero 500 ohm at 8 MHz,
  and currents and capacitance doubled (40 pF). Peaking is 1.4 dB normal and 2.4 dB fast.
- **Loop corner of 1.98 MHz at fast, -40 C.** The LA gain rises to 36 dB there. A lower gm/C moved the corner to
  1.01 MHz.
- **The last LA stage at 16 um x 2 gave 1.2 dB and slowed the stage before it to 4.5 GHz.** At 10 um x 2 that
  stage is back at 6.6 GHz. The last stage limits at 0 dB small-signal gain, because 4 dB at 400 mVpp needs
  gm/Id near 16, which would make it too slow.
- **The loop amplifier's offset misses its target.** Its mismatch bench (``make loop-offset``, 30 copies of the
  amplifier with its real loads under the kit's tt mismatch models, seed 1) gives 3.24 mV sigma against the
  0.5 mV target. The input pair alone gives about 0.28 mV, and the rest sits in the lvt PMOS loads and the NMOS
  mirror. The model draws the loop offset at 3.24 mV sigma. The recorded attempts, each on that bench:

  - Source degeneration of about 0.2 V by res_high_po on every mirror device, bypassed in fast-acquire, gave
    1.54 mV, and 1.16 mV with a 200 um2 input pair. The pair's drain-source voltage fell to 0.11 V at tt.
  - The same with the loads and mirror drawn as single multi-finger devices gave 0.89 mV, but the mirror poles
    moved from 5 to 8 MHz down to about 2 MHz and the loop's peaking doubled. A longer pair for more area put it
    in triode at ss, 1.71 V, -40 C, where the lvt PMOS threshold is highest.
  - Half the degeneration gave 1.27 mV with the pair at 0.10 V at ss, -40 C, but normal-mode peaking at fast,
    -40 C rose from 1.54 to 3.18 dB (frontend bench), and a larger zero resistor left it at 3.17 dB.

  Lower offset needs more headroom than the input common mode near vdd leaves, so a resistive-load first stage
  with a level shift is the next step. No attempt is shipped.
- **Mismatch of devices with m > 1 was drawn for one finger.** The kit's FET models scale their mismatch by
  1/sqrt(l*w*mult), where mult is a model parameter that defaults to 1, and our netlists passed only m. The first
  mismatch run of the loop amplifier (5.2 mV on the same bench, 7.2 mV in an earlier scratch run) was therefore
  pessimistic. Every device with m=N in the schematic blocks now also carries mult=N, which leaves the operating
  point unchanged (checked on the loop amplifier, 263 values equal) and changes only the mismatch draw.
- **The 2 us settle in fast-acquire is out of reach while the loop senses after the limiter.** The fast ratio
  was 4.3 to 4.9 against the plan's 11. Three attempts were made:

  - A 200 um2 input pair in weak inversion with the fast tail at m=10 raised the ratio to 10.2 at tt (model
    bench block measurement) and brought the 500 uApp bring-up's lock from 8.6 to 6.1 us, but normal-mode
    peaking at fast, -40 C rose to 2.6 dB.
  - The same with a longer normal tail gave a ratio of 15.5 and still 2.5 dB of peaking. The peaking comes from
    the large pair's gate capacitance behind the 10 kohm sense resistors.
  - A separate small pair for fast-acquire, sharing the loads, left the normal loop as it was (corner 323, 294
    and 1039 kHz at tt, slow and fast) and raised the fast ratio to 17 to 20. In a copy of the model that logs
    the sink current with fast-acquire held on, the sink settles to 5 % in 4.9 to 5.5 us against 9.8 to 16.6 us
    before, but fast-mode peaking reached 4.4 dB at the fast corner. A fast ratio set by hand to 25 to 100
    moved the settle time only from 4.7 to 4.4 us. Once the sink current is inside the signal swing the
    limited output averages near zero whatever the remaining offset, so more gain cannot reach 2 us. Sensing
    ahead of the limiting stages is the next step. Not shipped.

- **la_eye at slow, 85 C ran past 30 minutes.** The bench stepped at 2 ps and saved every node, and at that
  corner the front end took eight Newton iterations a point. The bench now steps at up to 5 ps with KLU and saves
  only the LA output and the loop control.

Interpolator and clock buffer
-----------------------------

- **The first clock buffer took 325 ps from PI output to ck.** The first self-biased inverter integrates an
  input of about 4 mV/ps and took about 100 ps alone. A CML stage at 400 uA and inverters of 4, 8 and 20 um at a
  P:N of 2.6 brought it to 228 ps at tt. At slow it is 283 ps against the 150 ps budget, which needs another CML
  gain stage or another CML-to-CMOS converter.
- **Duty cycle drifted in the first code steps.** The coupling node was still settling (50 kohm and 150 fF). The
  self-bias is now 25 kohm. The bench first settled for 20 ns before the first step. 10.37 ns is enough,
  because the code-0 phase has settled to 0.05 ps by the time code 1 is measured.
- **A variant with 1.0 Vpp inputs and 400 fF shaping improved INL at tt to 15 ps but failed at slow, -40 C.**
  The PI output fell to 0.4 to 0.6 Vpp, the clock buffer's delay moved with the code from 415 to 478 ps, and
  the bench showed 5 backward steps and 46 ps of INL. The design went back to 0.6 Vpp and 50 fF.
- **Generated code steps could not be sourced.** Sourcing a file that holds only a control section replaces
  the circuit in ngspice. The bench loads an ASCII raw file and sets each PWL source with ``alter``.
- **Clock buffer power was over its share.** clkbuf drew 2.0 mA at tt (7.2 mW for two against the 5 mW share
  of the clocks). The CML tail went from 8 units to 3 (150 uA into 4.3 kohm, still 0.64 V of swing) and the
  inverter chains are about half as wide. clkbuf now draws 1.36 mA at tt (pi bench), 4.9 mW for two, of which
  the output loads take about 0.6 mA. The ck edge slowed from 34 to 54 ps (20 to 80 %) at tt and to 65 ps at
  slow, which a scratch copy of the slow deserialiser deck with 110 ps clock edges took with 0 errors and
  clock to q of 176 and 181 ps.
- **The duty cycle drifted with temperature.** The cross-coupling lines up the second-stage outputs, but the
  driver's rise and fall delays moved 15 ps apart between -40 and 85 C, and the buffer read 48.78 % at tt,
  -40 C. A 2.5:1 driver, larger against its load, keeps the worst duty cycle between 49.17 and 50.97 % at
  every corner and temperature (pi bench).
- **The 150 ps delay at slow is out of reach.** Three attempts on the former chain, each on the pi bench at
  slow, 85 C: a second 400 uA CML stage ahead of the chain gave 275 ps for 0.4 mA more, because each CML stage
  gives a slope gain of only about 2 and adds about 30 ps of its own. LVT NMOS in every inverter gave 266 ps and
  drifted to 48.9 % duty at ss, -40 C in scratch runs. A wider input pair with 1.0 V of CML swing into four
  inverters gave 291 ps. The PI output AC-coupled straight into the chains gave 345 ps, and cross-coupled
  inverters at the first-stage outputs 324 to 368 ps (scratch deck at code 16). An FO4 inverter takes 88 ps at
  slow here, and the first inverter sees only +-0.3 V at under 4 mV/ps, which takes 60 to 100 ps, so a buffer
  into 165 fF stays above about 200 ps at slow. The shipped buffer takes 288 ps at slow and 340 ps at slow,
  -40 C.

Deserialiser
------------

- **Flip-flop clock to q of 204 ps at slow.** The slave switch, its driver and the clock inverters were minimum
  size. Wider clock inverters, master inverter and slave switch brought it to 167 ps at slow (deser bench).
- **Divider clock to q of 253 ps at slow.** q passed through a NAND and an inverter. q now comes off a NOR in the
  slave, with a NAND in the master for reset, at 171 ps.
- **Unequal clock loads.** With one dummy per missing flop and wire ignored, ck_i, ck_ib, ck_q and ck_qb loaded
  76, 61, 60 and 60 fF. Retuned gate dummies bring all four within 1.5 fF at every corner.
- **The word was centred on the wrong edge.** It was first centred on clk_div's rising edge, where the lane
  samples 2 ns later. clk_div now goes through six inverters, so the word changes just after clk_div rises and
  is read 2 ns later with at least 1.86 ns of setup and 2.06 ns of hold.
- **A reset synchroniser on ck_i would release the dividers 0.1 ns before a ck_q edge.** Found by analysis,
  not simulated. The synchroniser runs on ck_ib.
- **The flops cost half the lane's simulation time.** A 10 ns piece of the lane deck at tt spent 12.1 ms of
  device load per Newton iteration with the deserialiser and 5.4 ms without it, and the 38 static flops of 20
  transistors each toggled two local clock inverters every cycle. The word and shift flops are now single-phase
  clocked (TSPC) flops of 12 transistors under the same name and ports: a clocked input stage, a stage
  precharged while ck is low, a clocked output stage with a half keeper from q, and a static output inverter.
  The deserialiser holds 694 transistors instead of 998, draws 607 uA at tt instead of 1054 uA, and its bench
  takes 45 % less CPU time.
- **The first TSPC sizing needed d 100 ps ahead of the clock at slow.** The old flop took it 21 ps ahead. With
  the clock pmos next to the first node, it weakens as ck rises while the evaluating nfet already conducts.
  Moved to the vdd end of the stack, with a 1.26 um data pmos, the flop takes d 40 ps ahead of 110 ps clock
  edges at slow and fast, and needs it held 30 ps after the edge (20 ps before). The shortest clock to q along
  the chains is 81 ps at fast. A 20-flop shift chain at 1 GHz passed at every corner with clock edges of 40,
  150 and 300 ps (scratch runs).
- **A dynamic flop would only hold an undecided reset.** rstb is released at any time, so the two synchroniser
  flops keep the static master-slave flop as ``dff_sync``, whose latches regenerate. clock_load in the clock
  benches carries one of each on ck_ib.
- **The new flop moved the word.** The earliest change of rxd and rxe after clk_div fell from 0.066 to 0.041 ns
  at fast and the latest is 0.133 ns at slow (deser bench), so the flow's input delays changed with it. One
  full dummy pair fewer and a half-size pair on ck_ib, ck_q and ck_qb keep the four clock loads within 0.65 fF
  of ck_i's 74 to 76 fF at every corner. Deser bench on the schematic (``signoff sim`` at each corner): 0 errors
  in 34 words, flop clock to q 110.2, 144.2 and 85.0 ps at tt, slow and fast (130.4 and 166.9 ps before at tt
  and slow), divider 132.9, 170.9 and 104.3 ps. The lane at every corner and at 10 uApp then ran with 0 errors,
  eyes of 267.2, 353.0 and 321.9 mV and 11.75 pJ/bit at tt (``signoff sim`` of the lane bench, extracted TIA).

Sampler
-------

- **Hysteresis from the SR latch.** Driving the NAND latch straight from the StrongARM's latch nodes made the
  load on those nodes depend on the last decision. The first version held q even at 20 mV of input, and 4 mV of
  hysteresis remained after moving the latch node to the NAND's bottom device. A dummy NAND on each latch node,
  always in the opposite state, brings it under 1 mV.
- **Latch-node memory.** The losing side overshot above vdd and was still high at the next edge. PMOS equalisers
  across the latch nodes and across the integrating nodes clear it.
- **Decision too slow at ss.** A minimum-size NAND latch took 290 to 330 ps at the slow corner. Larger core
  devices and a skewed NAND bring it to 209 ps at 20 mV (sampler bench, slow).
- **Weak calibration tie.** With a 1 um tie and a 2 kohm vcm source the gates kicked by 0.5 V during
  calibration, so the search ended at code 19 with 29 mV left. The ties are now as large as the series
  switches (4 um), and vcm has 100 fF of MOS capacitance in each sampler.
- **Current trim failed.** Long-channel current units kicked their bit lines between 1.2 and 2.3 V every cycle,
  and with their gates on vdd added about 450 fF to each integrating node. The trim is binary-weighted MOS
  capacitance on the integrating nodes, decoded to sign and magnitude.
- **The trim was not monotonic, and its step was coarser than 1.6 mV.** It stepped 2.53 mV at tt, 2.00 mV at
  slow and 2.98 mV at fast (model bench block measurement), with the smallest kit device as the unit, and a
  sweep of every code found code 16 4.1 mV below code 15 at tt, so the real reach was -65 to +67 mV. One driver
  size served every bit, and the sources of the 8 and 16-unit bits followed the integrating node, so those bits
  weighed much less than binary. Attempts, each measured with the model bench's own sampler measurement:

  - Units on the latch nodes weighed more there (3.06 mV) and slowed the decision to 184 ps.
  - 24 always-on NMOS units on each integrating node gave 1.63, 1.19 and 2.04 mV, a reach of only +-42 mV at tt
    and the same non-monotonic bit.
  - PMOS units that are off when selected gave 1.38 to 1.48 mV, too fine, because the 32 units that stay on
    dilute one another. PMOS units on only when selected were weighted by their drivers' resistance (1.69 mV
    behind 2 um pull-ups, 1.93 mV behind 4 um).
  - NMOS units with drivers scaled by weight and 24 load units were monotonic, but reached only +-34 mV at slow.
  - PMOS units with NOR drivers scaled by weight gave 2.16, 2.04 and 2.35 mV, flat within +-8 % over the
    corners, because a PMOS unit turns on late in the integration and no longer follows the input pair's
    overdrive. With 14 always-on NMOS units on each node the step is 1.66, 1.56 and 1.80 mV, monotonic at
    every corner (single steps of 1.35 to 2.11 mV), with a reach of -48 to +49 mV at tt. This is the shipped
    trim. It costs about 22 uW per sampler at tt, and the decision time (163, 209 and 123 ps) and kickback
    hold.

- **The latch pairs are now lvt, with 6 always-on units.** The regeneration at ss, -40 C was too slow for the
  edge samplers (below, under Sampler decision time), and the lvt latch took the trim's reach down to about
  +-43 mV, so the always-on units went from 14 to 6 a node.

- **Bench: loop variables lost between runs.** Each transient opens a new plot, so vectors made with ``let``
  disappear. The search state is kept in control variables.

Lane
----

The lane was first closed on the behavioural stand-ins in ``benches/standin/blocks.sp``
(``tools/lane.py --standin all``: 0 errors in 280 bits), then run with the transistor deserialiser and the other
blocks still stood in (0 errors, 0 edge errors in 280 bits), then whole on transistors.

- **A lane of 19 minutes for 169 ns.** The lane stepped at no more than 10 ps (an earlier cut at 2 ps was
  slower still), saved every node of several thousand devices, and used the default sparse solver. KLU, a save
  list of the nets the comparison reads, and a 20 ps step ceiling cut a 14 ns trial from 372 s to 206 s, of
  which the operating point alone takes about 130 s with dynamic gmin stepping. The lane now sends 300 bits
  and compares from 16 ns, and picks its code from every fourth interpolator code and then the six codes around
  the best one, not from all 64.
- **A stand-in quadrature source with Q leading I.** The first stand-in clock put Q 90 degrees ahead of I, so
  pi_e ran at code - 16 and the edge samples came one bit late against the data. The bench's quadrature source
  has Q lagging I by 250 ps, which makes pi_e exactly code + 16.
- **No zero crossing at slow with 10 uApp.** ``signoff sim`` of the lane at the slow corner also ran the 10 uApp
  point, which the stretch row holds at tt alone. There the LA output crossed zero fewer than four times in the
  front-end delay run, so the lane stopped. At 20 uApp the slow lane has no error in 272 bits. The 10 uApp eye
  at slow is left for the corner work.
- **The whole lane's operating point failed every stepping method (L4).** At ss, 1.71 V, -40 C with high R and
  C and 10 uApp, dynamic gmin, true gmin and source stepping all failed, and ngspice went on into the transient
  from an unconverged state with no error (TIA output +16 mV, ctlp 0.37 V, 131 errors in 272 bits). Every
  ngspice run of the lane and the block measurements now fails when the last stepping method that the log
  reports gave up. The lane's operating point starts from node sets taken from an operating point of the front
  end alone at the same corner and photocurrent. That was not enough: the whole lane's operating point still
  failed every method at that corner, and ngspice then takes the end of a short transient from zero, which is
  also counted as a failure now. An op analysis of the same deck converges at 27 C, so the lane solves its
  operating point on its own first and, where that fails, walks the temperature from 27 C to the corner in
  steps of under 10 C, each from node sets of the last. The transient then starts from node sets of every
  node of that operating point. The recorded run of that case is below, under Crossed corners.
- **The lane's code came from its own phase table.** The code is now handed over by the model. The model
  bench's block measurements run at the lane's corner and photocurrent, the logic and the training code lock on
  the model at 0 ppm with the lane's pattern and start phase, and the rounded circular mean of the applied code
  over the last 512 words goes to the transistor lane with the four trims. At tt this gave code 11 and trims 0,
  and the lane's eye height of 277.9 mV against the model's 274.3 mV (1.3 %) in the lane bench run of
  ``signoff sim signoff/klarit.toml lane --corner tt`` (schematic lane, model).

Logic
-----

- **SETTLE could not end on real data, and one bad sampler blocked it.** The first rule counted the ones of
  all data bits. At 500 uApp the sampler pair that sits on the data crossing reads up to 70 % ones with the loop
  settled, and a sampler with a 100 mV offset held SETTLE until it failed. Each sampler's ones are now counted
  apart over the window, and a window is balanced when any one sampler is.
- **SETTLE ends before the loop has settled at 500 uApp.** From dark the density test passed after 1.5 us with
  the sink at 177 uA of the 322 uA mean, because the limited output toggles at any offset below the signal. The
  loop then slews at the normal rate through calibration and acquisition with no bit error, and the model's
  bring-up cases lock. The settle test is kept, and the slow fast-acquire is a listed budget.
- **Power-up unknowns fired pi_decode's step assertion.** The reset bench now asserts rst_n before the second
  word clock.
- **Calibration-failure case inside the trim reach.** The case with an 80 mV offset was written before the trim
  step was measured. With 2.53 mV steps at tt the trim reaches about 81 mV, so calibration succeeds. The case
  stays in the logic bench as a listed miss, and a second case sits 20 mV beyond the reach that the parameter
  file's own step gives, where the sequencer ends in FAIL_CAL with the sampler flagged.
- **A retry from code 40 walks up through the wrap.** pi_decode takes the shorter way to 0, which from 40 is
  upward. The step assertion stays silent.
- **Two cases failed once the parameter file came from the extracted TIA.** The 500 uApp, +300 ppm bring-up
  dropped lock 1 us after it was declared. The logic bench runs with the register reset values, which judged
  lock over 64-word windows, while the offset loop is still slewing at that power (listed budget settle_time).
  LOCK_CFG now resets to a 128-word window and a threshold of 32, the values that the training code already
  sets, and the case holds lock. The vote-delay case stepped the frozen code by +1 whatever side of the
  crossing it sat on. At code 12 every edge vote was late, so the step moved away from the crossing and changed
  no vote. The case now steps toward the crossing that the frozen code's votes point at, and the votes change
  4 words after the step and 2 after the target, as before.

Logic flow
----------

``flow/run.sh`` takes rx_logic through the stock OpenROAD flow on sky130hd in its run folder, never in the
flow's own tree, and then times the routed block with OpenROAD, one corner a session, on ``6_final.odb`` and
the flow's ``6_final.spef``. The slow corner is the kit's ss, 1.60 V, 100 C Liberty and the fast one ff,
1.95 V, -40 C. The kit has no Liberty at the slice's own corners (ss, 1.71 V, 85 C and ff, 1.89 V, -40 C), and
these two bound them. The SDC derates every cell by 5 % early and late at both corners.
``tools/flow_report.py`` reads the router's DRC report and log, the last antenna check and both timing
reports, and prints ``violations``, ``setup_slack_ns`` and ``hold_slack_ns``.

The deserialiser's word changes 0.040 ns after clk_div rises at the earliest (fast) and 0.133 ns at the latest
(slow), and clk_word rises 15.1 ps (fast) to 28.3 ps (slow) after clk_div (deser bench, ``rx_change_early_ns``,
``rx_change_late_ns`` and ``clock_skew_ps``). The SDC takes these as the rxd and rxe input delays and as
clk_word's source latency. APB comes from sky130_fd_sc_hd__dfxtp_1 flops of the host on clk_word, and the
status outputs go to the same flops, both counted from the mean clock arrival at the block's registers. The
interpolator, sampler and offset-loop controls must settle within half a word of the clk_word edge.

- **Slack of -10.1 ns at slow before placement.** The first netlist timed at ss, 1.60 V, 100 C had 282 data
  endpoints failing the 8 ns word, worst through gear.word_d, the per-sampler count, the sequencer's window sum,
  its distance from half and the state. Sums of single bits map onto the library's full-adder cells, about
  1.2 ns each there, and the floorplan's repair stopped at -7.5 ns.
- **Flow settings alone do not close it.** An empty ADDER_MAP_FILE sped up the counts but turned the other
  adders into ripple chains (-6.3 ns before placement), and SWAP_ARITH_OPERATORS gave -8.2 ns. Both were
  dropped. A SETUP_SLACK_MARGIN of 0.15 ns on the netlist of that time ended at 0.065 ns instead of 0.139 ns.
- **Fixes that keep every cycle.** Four-bit groups are counted from a table (sampler_ones, prbs7_check). The
  sequencer's balance test uses registered bounds instead of the distance from half, so a new distance or window
  count applies one clock after its register write. cdr_enable comes from a flop decoded from the next state.
  The PRBS error counters hold each word's errors one clock in a pending register, and the outputs add pending
  to total, so they read exactly as before. The lock detector keeps the vote total's neighbours in their own
  registers, holds the total to signed limits without a magnitude, and ends its window on a mask with no
  subtraction. The loop filter forms the three sums that a step can choose side by side and picks one with the
  vote. pi_decode decodes the three codes that can follow side by side. The vote compares two thermometers from
  a bitonic network of AND and OR gates, which needs no adder. Summing the eight group counts into one signed
  total made the vote 3.5 ns slower, and a case table for the four-bit count 0.5 ns slower, so both were dropped.
- **One word of delay in the density counts.** The calibration takes each word's ones from a register, and the
  sequencer adds them into its window one clock late. Neither loop is the clock recovery, and both windows are
  far longer than a word. The logic bench still passes its 155 checks with the one listed miss.
- **Full runs.** With the counts registered, the routed block missed by 0.568 ns (vote) and the lock detector
  by 0.538 ns. With the sequencer's window sum registered, it missed by 0.132 ns (vote). With the sorting network,
  the pending counters and the parallel decode it met at 0.125 ns, and a later netlist of the same logic missed
  by 0.102 ns on the loop filter's add. With the loop filter's sums side by side it met with 0 violations,
  0.139 ns of setup slack at slow (trim_e0[5] against its 4 ns output budget) and 0.104 ns of hold slack at fast
  (the clk_div reset synchroniser into the gearbox's removal check).
- **The margin moved with every netlist.** With the scan's counting rule merged into the checker, the same
  flow ended at -0.013 ns at slow on the integrator's saturation, and after that was rewritten at -0.181 ns on
  the accumulator, because each small change of the netlist moves the placement. The integrator now saturates on
  the two top bits of its sum instead of two comparators (equal for every integrator value and ki), and the
  accumulator, the integrator and the signed kp step meet in one carry-save layer ahead of a single adder, with
  -kp as the complement and its 1 in the free carry-in bit (equal on 2 million random operands and by
  construction). The same netlist then met at 0.031 ns, and 0.202 ns with a SETUP_SLACK_MARGIN of 0.10 ns in
  the flow's repair, which the flow now sets.
- **clk_word has no path from clk_div.** It is generated on its own port, so OpenSTA warns (STA-1062) and
  check_setup runs without its generated-clock check. The edges come from the divide-by-2 definition and the
  measured source latency.
- **The flow's synthesis reader takes the SystemVerilog.** The default read_verilog reads rtl/ with the same
  register count as read_slang, so the flow uses it. It rejects ``return`` in a function, so the new functions
  assign to their own name.
- **The logic bench reads two CDR counts.** Its trace prints dut.recovery.early_count and late_count, so both
  stay as plain counts that nothing else reads and that synthesis drops.

Logic power
~~~~~~~~~~~

The flow now estimates rx_logic's power on the routed block. ``flow/sta.tcl`` runs a third OpenROAD session
at the kit's typical Liberty (tt, 1.80 V, 25 C) on ``6_final.odb`` with ``6_final.spef`` and the SDC's clocks
(clk_div at 250 MHz, clk_word at 125 MHz), and ``tools/flow_report.py`` reads its ``report_power`` table and
prints ``power_mw`` (total) and ``energy_pj`` (power_mw over 2 Gb/s). A power table that is missing, cut short,
not in watts, not a number or that does not add up by row and by column fails the bench.

The estimate is vectorless. We state the activity at the inputs and OpenSTA propagates it:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Inputs
     - Transitions
     - Duty
   * - rxd, rxe (random data)
     - 0.5 a 4 ns load (0.125 per ns)
     - 0.5
   * - psel, penable, pwrite, paddr, pwdata (idle bus)
     - 0
     - 0
   * - rst_n (held high)
     - 0
     - 1

With this activity the routed block draws 20.98 mW at tt, 10.49 pJ/bit (routed block with its SPEF,
``signoff sim signoff/klarit.toml flow``). The same run met with 0 violations,
0.2022 ns of setup slack and 0.0942 ns of hold slack.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group (tt)
     - Internal
     - Switching
     - Total
   * - Registers (766 flops)
     - 4.57 mW
     - 0.40 mW
     - 4.97 mW
   * - Combinational
     - 5.08 mW
     - 6.14 mW
     - 11.22 mW
   * - Clock tree
     - 2.89 mW
     - 1.90 mW
     - 4.79 mW
   * - Total
     - 12.54 mW
     - 8.44 mW
     - 20.98 mW

Leakage is 28.5 nW.

- **The figure is neither a bound nor the operating point.** OpenSTA seeds a register's output only from its D
  input, so registers that only feed themselves or are set over APB never start toggling. On the routed block 605 of
  the 766 flops stay quiet, among them the sequencer's state (whose duties settle on FAIL_ACQUIRE), the loop
  filter, the vote totals, the lock windows and the timers, and cdr_enable and lock stay low. These run in
  operation. The data path (gearbox, ones counts, PRBS checker) is overcounted instead. Propagation adds the
  transition densities of a gate's inputs, so the XOR and adder trees reach several transitions a clock where a
  net of synchronous logic changes at most once without glitches, and cells that the model toggles more than twice
  in 4 ns draw about 6.6 mW. A register whose D toggles more than once a clock is given one transition a clock
  where random data makes half of one, because OpenSTA scales by the clock's edge rate.
- **Sensitivity.** With rxd and rxe quiet the block draws 8.84 mW (clock tree 4.79 mW and the flops' clock pins
  4.05 mW), which no activity statement changes. With rxd and rxe at 0.25 a load it draws 17.76 mW. With the
  sequencer's state held at TRACK, cdr_enable and lock at 1 and cal at 0 it draws 24.62 mW, and 543 flops still
  stay quiet. These figures are from OpenROAD sessions run by hand on the bench's ``6_final.odb`` and ``6_final.spef``
  with the bench's commands, not from the bench. A figure for the datasheet needs activity from a simulation of
  the routed netlist in TRACK (a VCD read with ``read_vcd``), which was not done.
- **Tie cells toggled.** OpenSTA seeds every root of the timing graph that has no activity of its own with the
  default input activity (0.1 a shortest clock period), and the three conb_1 tie cells are roots. The reset
  synchronisers' D pins then toggled 25 million times a second, and the reset nets with them. Each tie output is
  now given its constant (HI at duty 1, LO at duty 0, no transitions), and the default input activity is set to
  zero. On the floorplan of a first trial (no tree, no wire load) the total fell from 12.02 to 11.92 mW.
- **An activity names no clock in OpenSTA.** ``set_power_activity -activity`` divides by the shortest clock period
  whatever ``-clock`` names, so the inputs' activity is given as a density (per ns) in place of an activity.
- **OpenROAD rejects a top-level return.** ``openroad -exit`` stopped on ``return`` outside a proc, so the power
  and timing parts of ``flow/sta.tcl`` are the two branches of one if.

Flow run time
~~~~~~~~~~~~~

We ran the flow with NUM_CORES at 4 and at 2 (a run-time copy of ``flow/config.mk`` named by FLOW_CONFIG). CPU time is user and system of every process, from ``/usr/bin/time -v``
around the run and from the times that ``flow/run.sh`` writes. Both runs gave the same block: 0 violations,
0.2022 ns of setup slack, 0.0942 ns of hold slack and 20.98 mW.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - Wall time
     - CPU time
     - Detailed routing
     - Load average
   * - NUM_CORES 4 (signoff sim)
     - 30.1 min
     - 59.7 min
     - 34.8 min (252 %)
     - 6 to 9
   * - NUM_CORES 2 (``flow/run.sh``)
     - 35.4 min
     - 60.8 min
     - 40.3 min (184 %)
     - 2.4 to 6

- **Two cores save no CPU time.** Global placement fell from 5.8 to 1.8 CPU-minutes and global routing with
  its repair stayed at 14 CPU-minutes, but detailed routing rose by 5.5 CPU-minutes. Both runs took far more
  than the 30 to 43 CPU-minutes of earlier runs, and the machine was shared with other work throughout, so the
  difference between the two is within what the load moves.
- **The first two-core run timed out.** Under a load average of 7 to 9 it was still in detailed routing after
  40 minutes, and ``flow/run.sh`` stopped it. The second was run through
  ``flow/run.sh`` with FLOW_MINUTES at 75, because the sign-off configuration gave the flow bench 45 minutes. The bench now has 60 minutes and
  ``flow/run.sh`` 55 by default, so a loaded machine does not time the flow out.

Model and training code
-----------------------

- **Lock dropped at 300 ppm with small loop gains.** With kp = 64 and ki = 2 the proportional step (0.0625 code)
  is smaller than the phase that 300 ppm moves per word (0.154 code), so the votes ran one way for a whole lock
  window, and lock dropped 80 to 90 times in 10^6 bits with no bit error. The training code now picks the
  tracking gains from the integrator's mean, which gives kp = 192 and ki = 4 at 300 ppm with no drop.
- **Lock dropped once at fast, +300 ppm, in the first sign-off run.** The training code acquired with kp = 128,
  below the 157 (2^-10 code a word) that 300 ppm moves, and switched to its tracking gains only 512 words after
  lock. At fast the votes ran one way long enough to drop lock 0.4 us after it was declared, and the model's
  assertion failed the run (0 bit errors). Acquisition now uses kp = 192. Scratch runs at 500 uApp from dark
  then dropped lock in 10 of 16 runs at tt (7 of 16, all at -300 ppm, with kp = 128), because the offset loop
  is still slewing when lock is first seen (listed budget settle_time). The training code now judges lock over
  128-word windows with a threshold of 32, the same ratios as the reset value, and 102 scratch runs (20 and
  500 uApp, both signs, three corners, most with the supply step and temperature ramp) then held lock.
- **Reset never reached the logic in Verilator.** A two-state simulator sees no edge in an rst_n that starts
  low, so pi_decode sat at code 48 until the first clock and the model reported a jump. The bench drives rst_n
  high at time 0 and low at 1 ps.
- **Time-zero race between the model and the bench.** The model read the code before the bench had set th, and
  Icarus and Verilator disagreed. The model reads the code at 1 ps, and the two simulators now give identical
  errors and bit counts. Patterns that decode to no code keep the last valid code.
- **Eye bits attributed by the pulse peak.** Assigning each sample to the bit whose pulse peaks nearest put the
  boundary about 140 ps off, because the pulse peaks late in its bit. The eye bench assigns samples by the step
  response's half-level crossing at the chosen code.
- **A stale training image.** Verilator's make does not track the training code's objects, so a changed
  train.c was not relinked. The build script removes the image first.
- **Simulator limits.** Icarus 13 has no unpacked array parameters, no case on strings and no output arguments
  in functions, so the parameter reader uses if-chains and word storage. Verilator's $sscanf returns -1 at the
  end of a line, so lines are split by a small tokeniser.

- **The frozen scan sees the interpolator's INL at 300 ppm.** During a burst the code moves at the
  integrator's rate, so the phase table's 36 ps peak-to-peak INL moves the data samplers against the data by up
  to 2.3 codes, depending on where the burst starts. With noise and jitter off the scans at +-300 ppm found
  edges at -13 to -12 and +13 to +14, where the static eye is -16 to +15. The eye bench now replays the bursts
  from every lock code and gives -15 to -12 and +13 to +16, which the logic bench's eye-scan cases hold within
  +-1 code.
- **MEAN moves by up to 9 LSB between windows** as the code crosses the INL, with noise off too, so one MEAN
  read before and after a scan cannot judge +-2 LSB. The training code averages 8 windows before and after
  (0.13 and 0.25 LSB apart in the logic bench). The same spread leaves up to about 0.6 code of drift in a
  128-word point, more than the 0.125 code of the plan.
- **Scan words reached the main count.** The checker counted ERRORS and BITS during bursts, and dropped sync
  on a point past the eye's edge. ERRORS and BITS now skip words while freeze is set, sync is held inside a
  burst, and a burst's first word goes to SCAN_ERRORS, where before it was counted nowhere (found by the
  checker's own bench).
- **The hand-off scan can miss the lock code itself.** The lock code dithers between two codes from burst to
  burst, and at slow no burst applied the rounded mean code, so the hand-off stopped with "no clean point at the
  lock code" once the clock buffer changed. The centre now needs only clean points on both sides of the lock
  code inside the nearest failed ones, and errors at the lock code itself still stop it.
- **Re-centring the hand-off code would have cost margin.** The hand-off run's scan puts the centre one code
  above the lock code at tt, slow and fast. The model's noise-free eye gives 15 codes of margin at the lock
  code and 14 at that centre, because the noisy scan's centre follows the noise on the eye's unequal slopes
  while the lane's devices are silent. The handed code therefore moves to the scanned centre only where the
  eye bench predicts more margin there, and at no corner did it move. While the CDR runs, no re-centring is
  possible: pi_e is exactly code + 16, so the loop holds the data samplers 16 codes from the crossing and
  cancels any static scan offset.
- **Drift tracking never changed the gains in the model bench.** At +-300 ppm the mean stays near +-157, in the
  top tier of the gain table. The rescans every 16,384 words found 23 to 27 clean codes and never dropped lock.

Block measurements for the model
--------------------------------

- **Every operating point of the front end needs gmin stepping.** Each takes 0.5 to 0.75 s, so a DC sweep of the
  LA took 105 s and a closed-loop sink sweep more than 5 minutes. The LA transfer is taken from a slow
  +-40 mV triangle in a transient (4.6 s), and the sink range from a bisection with the loop control held.
- **Offset-loop peaking spoiled the pulse area.** The loop peaks between 10 and 100 MHz, and at fast, -40 C
  H(10 MHz) is 16 % above H(100 MHz), which put the 6 ns pulse's area 6 % high. Bins below 100 MHz take the
  100 MHz magnitude with the phase of a pure delay, and the model runs its own first-order loop. That loop
  does not reproduce the 0.7 to 1.4 dB of peaking.
- **The fast-acquire ratio is 4.3 to 4.9.** The plan assumed about 11 from the tail currents. The loop gain in
  fast mode is set by more than the tail, and the 2 us settle at 500 uApp is missed (listed budget).
- **clk_div follows the word register by about 0.09 ns,** not 0.35 ns as first estimated (tt: ck_q 8.267 ns,
  word register 8.72 ns, clk_div 8.812 ns). The model takes the measured delay.
- **.noise after other analyses.** ``$&onoise_total`` and ``setplot noise2`` failed after an operating point
  and an .ac in the same run. The total is copied with ``let`` right after ``noise``.

Lock, loss of lock and windows
------------------------------

Lock now needs an open eye as well as balanced votes. An edge sample that falls between two equal data bits
sits on a flat part of an open eye and agrees with them, while on noise about half of these samples disagree
although the votes still balance. cdr.sv counts, over each lock window, the edge samples between equal bits
(quiet samples) and those of them that differ from the data. A window is good when the vote total is within
the threshold, at least half of its words hold a transition, and the disagreeing samples are at most the
quiet samples shifted right by LOCK_QUAL's share field (1 in 16 at reset). Lock is set after two good windows
in a row. It is cleared at the end of a window whose votes pass twice the threshold or whose eye check fails,
and at once after a run of LOCK_QUAL's quiet count of words without a transition (32 at reset). The counts
are registered and added from four-bit tables, so they start and end at flops. No divider or multiplier is
used.

The sequencer leaves TRACK for ACQUIRE when lock drops, with ACQUIRE's own time-out ending in FAIL_ACQUIRE.
The loop filter keeps its state. STATUS holds a lock_lost bit from the loss until TRACK is reached again and
a count of losses held at 255, both cleared by a soft reset or the pin reset.

Every window and time-out in cdr.sv, seq.sv and offset_cal.sv now ends once its count reaches or passes its
last value, so a shorter value written while a window runs ends it at the next word. A calibration trial cut
short in this way is judged against the new half count, so a calibration during which CAL_CFG is written
should be repeated.

Register rows for the datasheet, replacing the STATUS row and adding LOCK_QUAL:

.. list-table::
   :header-rows: 1
   :widths: 9 14 7 70

   * - Address
     - Register
     - Access
     - Fields
   * - 0x08
     - STATUS
     - RO
     - [3:0] state, [4] lock, [5] cal_done, [6] cal_fail, [7] lock_lost (TRACK left on a loss, until TRACK
       again), [11:8] cal_fail_mask {e1, e0, d1, d0}, [12] prbs_sync, [15:13] retries, [23:16] losses of lock
       since reset or soft reset, saturating
   * - 0x4C
     - LOCK_QUAL
     - RW
     - [3:0] share: lock needs at most 2^-share of the edge samples between equal data bits to differ from
       them; [15:8] words without a transition that clear lock, a write of 0 sets 32; reset 4 and 32

The training code writes LOCK_QUAL with its reset values. During the PRBS count it reads STATUS at every poll
(at most 1024 words apart) and takes lock as lost when lock is low, the state is not TRACK, or the loss count
has moved. It then waits for TRACK with lock for up to T_ACQ plus 512 words, clears the counters, waits for
sync and starts the count again for the whole target, so ERRORS and BITS cover the words from the last relock
on. The relocks are logged and printed as ``relocks``. A fifth loss, or no relock in time, ends training with
TRAIN_ERR_RELOCK (9). A rescan that finds lock lost hands back to the count in the same way, while the first
scan still fails with TRAIN_ERR_SCAN.

- **The old rule locked on noise.** With the old cdr.sv, seq.sv and offset_cal.sv and the new bench cases,
  no_light (1 pA) reached TRACK with lock 257 words into ACQUIRE, and light_loss held lock and TRACK through
  the dark interval (logic bench in Icarus with the model, scratch run ``oldrtl_logs``). With the
  new rule no_light never sets lock and ends in FAIL_ACQUIRE after 1001 words of ACQUIRE against its
  1000-word time-out (scratch run ``run2``).
- **Eye margin in lock.** At 20 uApp and +300 ppm (seed 11) and at 500 uApp and -300 ppm (seed 14), every
  128-word window in TRACK held 1014 to 1021 quiet samples and 0 disagreeing ones, against the 63 that the
  reset share allows (logic bench trace, model, scratch run ``trace``). In the cdr.sv unit bench,
  random data and random edge samples set no lock in 20,000 words at three seeds, where the review's bench
  locked after 254 words.
- **Loss and relock.** In light_loss (20 uApp, light off from 10 to 13 us, model) lock fell 36 words after the
  light went, by the quiet-word rule, because the mean photocurrent's step drives the samplers to all zeros
  until the offset loop recovers. TRACK was left one word later and the slice was back in TRACK with lock 261
  words after the light returned (scratch run ``run2``). The case allows 260 words for the loss
  (two windows and the pipeline, the bound of the eye rule) and 800 words for the relock. In the cdr.sv unit
  bench, random edge samples on random data dropped lock 46 words after they started, and zeros dropped it
  after 33 words.
- **Windows ended by equality wrapped.** With equality restored in one file at a time, window_writes caught
  each: the 16-word density window written 43 words into a 64-word window ran to the SETTLE time-out (old
  RTL), a 32-word trial written 200 words into a 2000-word trial ran on, and a 32-word lock window written 60
  words into a 128-word window reached a count of 1065 and gave no lock in 1000 words (runs
  scratch run ``oldrtl_logs`` and scratch run ``mut_logs``). With greater-or-equal the case
  passes: calibration ends 249 words after its write and lock is set 66 words after the lock window's write
  (scratch run ``run1``).
- **Cost.** Yosys's generic synthesis of rx_logic grows from 6,136 to 6,923 cells. The flow was not run.
- **Training code on the model.** ``signoff sim signoff/klarit.toml model --corner tt`` with the new lock rule
  and training code gave 0 errors in 2,030,592 bits, lock at 6.608 us, a narrowest scan width of 23 codes (26
  at +300 ppm) and no relock in either run (model, scratch run ``model_tt``, built by ``make
  model`` from the shared tree with the other model changes of that time).
- **The planted vote fault is still caught.** tests/faults/cdr_vote_sense.patch was regenerated against the
  new cdr.sv with the same slip. Applied to a copy of the tree, the logic bench ended with failures = 20
  (scratch run ``faulty_logs``).
- **Trim step in the listed misses.** The logic bench quoted a 2.53 mV trim step for cal_fail_80mv. The case
  is now listed only when 32 trim steps of the parameter file reach 80 mV, with the text taken from the file.
  At the present step of 1.66 mV (53 mV reach) it is not listed and passes.
- **Reset bench.** reset_tb now drives PRBS7 data with the edge samples of a dithering loop, brings the
  sequencer to TRACK with lock on manual trims, and applies a soft reset and then a pin reset between clock
  edges, each with data flowing and lock held, relocking after each. No output bit was unknown
  (``python3 tools/reset_test.py``, unknown_outputs = 0). A run that never held lock before a reset fails
  unless unknown outputs already fail it.
- **What the eye check cannot see.** A pattern with no equal neighbours (1010) gives no quiet samples, so the
  eye check passes and lock rests on the votes alone. A nearly constant input with sparse random flips (2 to
  6 % of samples, by hand) keeps transitions in half the words, balanced votes and a disagreeing share under
  1 in 16, so it could lock. Neither was simulated.
- **Dark interval in the model.** ``+dark_from_us`` and ``+dark_to_us`` in model/channel.sv set every bit in
  the interval to a 1 pA swing and pass the fall and rise of the mean photocurrent through the channel's step
  response. The front end keeps its lit mean, so its offset loop sees the loss as that step. Without the
  plusargs the channel takes its old path unchanged.
- **Logic bench cost.** Run back to back on the same loaded machine, the bench took 530 CPU-seconds before
  these changes (4:57 wall, scratch run ``orig2_bench.err``) and 584 after (5:29 wall, run
  scratch run ``full2.err``), both at ``-j 2`` and both with failures = 0. no_light cuts its
  acquisition time-out to 1000 words to keep that cost down.
- **With the newer model.** The whole logic bench against the shared tree's model files as they stood at
  17:08 UTC, with the parameter file that the tt model run measured (noise to 6 GHz, 18.8 mV rms), also ended
  with failures = 0 in 199 checks. light_loss dropped lock 36 words after the light went and relocked 253
  words after it returned (model, scratch run ``main2_logs``).
- **The APB read path met setup by 2.7 ps.** With the lock rework and the 5 % derate on nets as well as cells,
  the routed block's worst setup path ran from paddr through the hold buffer the flow puts on it (0.93 ns at
  slow), the read decode and prdata to the host, 0.0027 ns inside its 8 ns (flow run of the tree before this
  fix, slow library). Read data is now taken into a register at the end of the setup phase and held through
  the access phase, so the address ends at a flop. An access before the block's reset synchroniser lets go
  then reads zero, and the first model run read ID as 0 and stopped, so the training code waits four words
  after reset before its first access.
- **Ones counted from a table in three places.** The quiet and disagreeing edge samples are counted with the
  same four-bit table as the checker's errors and the samplers' ones, so the table is one module (ones4).


Model: supply step, noise band, late decisions, crossings and error estimate
----------------------------------------------------------------------------

Figures are from the model, in scratch runs. ``model_tt_final``, ``model_slow_final`` and
``model_fast_final`` are ``signoff sim signoff/klarit.toml model --corner C`` on the working tree of 88767a2
at 16:52 to 16:59, with the lock rework in rtl/ and fw/, the new block decks, the noise band and the decision
table in ``tools/block_params.py``, and the sampler as it then stood. ``model_tt``, ``model_slow`` and
``model_fast`` are the same an hour earlier, before the lock rework and the sampler change. ``bench_*`` ran the
model part of the bench (``bench.py``, the same ``model_bench()``) on hand-extended copies of the clean-clone CI
parameter files (``tt.params``, ``slow.params``, ``fast.params``), with the decision table filled in from the
design review's sampler figures and noise_v scaled by the review's 20 GHz figures. ``before_tt`` ran the model
bench's runs of the tree before these changes on the CI's tt parameter file, for CPU time.

- **The supply step landed in the first eye scan.** The step was placed at 150 us and the temperature ramp ran
  over 500 us of time from reset, while the count only starts after training and the first scan (200 to
  219 us). The bench now watches the logic's count clear. The ramp follows the bits counted since then, from
  the first counted bit to the last, and the step comes once 45 % of the run's bits are counted
  (``+step_at_count=0.45``, ``STEP_SHARE`` in ``tools/lane.py``). The rescans come every 16384 words after the
  last one ends and words between their bursts are counted, so the first rescan in the count ends near 31 % of
  it and the next starts near 58 %. For eight words after the step the checker must be in sync and count
  16 bits a word with no burst freezing the loop, or the model asserts. In the six runs of ``model_*_final``
  the step landed 450,000 bits into each count, 6398 to 9318 words after the last burst ended and 7155 to
  10073 words before the next began (7631 to 9351 and 7089 to 8808 in ``model_*``). ``+step_at_us=150`` fails
  with "lands in 8 words that are not counted" (``tests/test_model.py``).
- **A first placement at a third of the count was close to a rescan.** With ``+step_at_count=0.3333`` the step
  came 333,344 bits in, 1477 words after the second rescan's last burst (``bench_tt``, +300 ppm). The count
  goes on between a rescan's bursts, so the rescan ends later in the count than its word numbers suggest. 45 %
  sits near the middle of the span.
- **The count can start again.** The training code in progress for the lock rework clears the counters again
  after a relock. The bench then starts the ramp again and removes and re-arms a step placed by share, so the
  count reported holds both, and prints "the count starts again". Checked with that code's rtl/ and fw/ as they
  stood at about 16:45 (``integ``): a normal 200,000-bit run passed with the step 90,000 bits in, and a run with
  0.5 UIpp of 500 kHz sinusoidal jitter lost lock five times, started the count again four times and ended in
  training error 9.
- **The count cleared on the same word.** The first version took the bit count in the word of the count clear,
  which still held the old count (356,480 bits), so the step came at once. The counters clear on that edge, so
  the bench now takes zero there.
- **Noise band.** Each run prints noise_band_hz and noise_v, and both names are in the parameter check. At
  tt, slow and fast noise_v is 18.76, 26.12 and 37.74 mV up to 6.00, 4.83 and 7.47 GHz (``model_*``).
- **Supply-induced jitter.** The rail ripple on vdd_ck that the lane measured in the clean-clone run of 8cb3b78
  (2.690, 3.065 and 2.897 mVpp at tt, slow and fast) sits in ``model/assumptions.svh``. Times the clock path's
  supply sensitivity it gives 0.206, 0.301 and 0.162 ps rms as a random-phase sinusoid, added in quadrature
  with the 1 ps bench clock jitter (1.021 ps at tt). We chose the random form over a deterministic 1 or 2 GHz
  delay because it is a fifth of the bench jitter.
- **Late decisions.** Each sampler takes its decision time from the table, linear in ln|v| between levels,
  and below 0.2 mV grows by regen_tau_ps per e-fold. The deadline is the earlier of the clock's fall (500 ps)
  and the retiming edge, less 30 ps of flop set-up, from the model's clock edges. A late decision gives the SR
  latch's last decision. The counts and the rate estimate cover counted words only. The check of decide_ps
  against ck_qb to ck_i has gone.

  =========  ==========  ==========  ==============  ==============  ============
  corner     late data   late edge   late_data_rate  late_edge_rate  regen_tau_ps
  =========  ==========  ==========  ==============  ==============  ============
  tt         0           3           1.7e-23         2.4e-6          25.7
  slow       0           406         5.3e-24         2.3e-4          36.9
  fast       0           0           8.2e-27         1.2e-9          18.6
  =========  ==========  ==========  ==============  ==============  ============

  Counts are over both runs of 10^6 bits, rates the higher of the two (``model_*_final``). In ``model_*``,
  with the sampler before its change, the counts were 84, 1704 and 1 late edge decisions and no late data
  decision. The rate is the mean over decisions of P(abs(x + n) < a), with x the noise-free input plus threshold,
  n Gaussian of noise_v and the sampler noise, and a the level that just meets the deadline (470 ps at most).
  The slow parameter file is at 85 C, so the cold corner of the design review is not in these figures.
- **Timing agreement.** ``eye_tb`` prints crossing_rise_ps and crossing_fall_ps, the circular mean of
  (t_crossing - t_last_ck_i) modulo 500 ps of the noise-free LA output over the lane's window (16 to 154 ns,
  the lane's pattern and start phase). Crossings are found by a 10 ps search and a 1 ps grid with linear
  interpolation. With the test parameters they move by the code's ck_i step to within 0.05 ps.
- **Error estimate.** At the code and trims of a hand-off run (0 ppm, the lane's start phase, nominal
  offsets), ``eye_tb`` writes the noise-free linear output, its slope and each sampler's threshold at two PRBS7
  periods of data instants, for every code offset. ``tools/sensitivity.py`` takes BER as the mean over bits of
  Q(margin / sigma), the margin from the threshold moved through the tanh, less the late level a, and sigma
  from noise_v, 0.5 mV of sampler noise and the clock and data jitter through the local slope.

  =========  ===============  ========  =============
  corner     sensitivity      q_20uapp  hand-off code
  =========  ===============  ========  =============
  tt         15.17 uApp       9.22      13
  slow       14.27 uApp       9.80      12
  fast       15.01 uApp       9.32      14
  =========  ===============  ========  =============

  These are from ``model_*_final``. ``model_*`` gave 15.20, 14.29 and 15.01 uApp. The estimate reaches 1e-12
  near 15 uApp at every corner, against the 20 uApp limit of the sensitivity row.

  ``doc/img/bathtub.png`` is drawn from ``model_tt_final``. In ``model_tt`` the scan's first failing bursts lay
  at -12 to -13 and +12 to +14 codes at +-300 ppm, where the estimate at 0 ppm reads 1e-4 to 1e-2, and the
  estimate reaches 1e-12 at -8.4 and +10.9 codes (log-interpolated).
- **Jitter tolerance.** ``tools/jtol.py`` (``make jtol``) puts sinusoidal jitter on the bench clock from the
  count clear, at +300 ppm and 20 uApp, and finds the largest amplitude at which 200,000 bits are counted with
  no error, by doubling from 0.25 UIpp and five bisection steps. It also finds where lock stops holding. A run
  whose training code gives up counts as a failure.

  ================  ==============  ==============  ==============
  frequency         ``jtol_tt``     ``jtol_main``   ``jtol_final``
  ================  ==============  ==============  ==============
  100 kHz           4.75 (1.78)     5.00 (1.56)     1.81
  200 kHz           1.09 (0.85)     1.03 (0.87)     0.86
  500 kHz           0.59 (0.37)     0.59 (0.35)     0.37
  1 MHz             0.53            0.50            0.52
  2 MHz             0.66            0.67            0.66
  5 MHz             0.61            0.67            0.66
  10 MHz            0.66            0.67            0.70
  20 MHz            0.66            0.70            0.67
  50 MHz            0.66            0.67            0.66
  ================  ==============  ==============  ==============

  Figures are UIpp, with the amplitude to which lock held in parentheses where it is lower. ``jtol_tt`` used
  the hand-extended tt parameters and ``jtol_main`` the parameters of ``model_tt``, both with the logic of
  88767a2, where a lost lock changes nothing. ``jtol_final`` used the parameters of ``model_tt_final`` and the
  lock rework (``doc/img/jtol.png``). There every failure below 1 MHz is a loss of lock with no bit error:
  at 0.375 UIpp and 500 kHz lock was lost five times with 0 errors, the count started again four times, and
  the training code gave up (training error 9). The lock detector now sets the tolerance below 1 MHz, 1.81 UIpp at 100 kHz against
  5.00 with the old logic. ``make jtol`` took 75 to 94 model runs of 2 to 3 CPU-s each.
- **Jitter tolerance at 497d81d.** ``make jtol`` with the tt parameter file of the clean-clone run of 497d81d
  (``doc/img/jtol.png``, model) tolerated 2.00, 0.88, 0.36, 0.53, 0.56, 0.67, 0.67, 0.72 and 0.66 UIpp without
  an error in 200,000 bits at 0.1, 0.2, 0.5, 1, 2, 5, 10, 20 and 50 MHz, and lock held to 0.34 UIpp at
  500 kHz. The dip at 500 kHz is a loss of lock with no bit error, where the votes of a loop tracking a fast
  phase ramp fail the lock rule's balance and the relock restarts the count. It is recorded and not changed.
- **CPU time.** The model runs of the bench took 12.6 CPU-s before (two 10^6-bit runs and two eye runs,
  ``before_tt``) and 12.6 CPU-s after with the hand-off run and the eye run at its code added (Verilator's own
  figures in ``model_tt``), plus 0.5 s of Python for the estimate. The whole ``signoff sim ... model`` at tt
  took 191 CPU-s with two block decks reused from ``build/block_runs``.
- **Logic bench with the new model.** ``tools/logic_bench.py -j 2`` on a copy of the tree with the model of
  this change and the tt parameter file of ``model_tt`` in place of ``tests/cases/model_tt.params`` ended with
  165 checks and 0 failures (``logic``, 7.9 CPU-minutes). The committed ``tests/cases/model_tt.params`` still
  has the old names and is rejected by the model until it is generated again.


Block measurement decks
-----------------------

The model's block measurements now run plain ngspice decks, one a block, in ``benches/blocks/`` (front end,
LA, sampler, clock path, deserialiser), and the sampler's timing deck ``benches/sampler_time.sp``. Each deck
holds a ``.lib`` line for the kit, its cells by ``.include`` and defaults for the values the script sets, so it
runs by hand from the project's root. ``tools/block_params.py`` drops those lines for the corner's header and
netlist, sets the values as ``.param`` lines and reads the figures each deck prints as ``name = number``. The
lane runs ``tools/block_params.py`` as a process, and the corner set-up and the subcircuit helpers that both
used live in ``tools/corner.py``.

- **The same decks give the same parameters.** Block measurements at tt, slow and fast from the new decks
  (scratch run ``p_tt2``, ``p_slow``, ``p_fast``, run with the clean-clone run's headers and cell
  netlists of commit 8cb3b78, extracted TIA) match that run's ``model.params`` in every entry except the new
  and changed parameters below. swing_v differs in its ninth digit at tt and fast (0.194046898 against
  0.194046899), because the LA deck's common mode now comes through a parameter.
- **setplot noise1 found no plot.** ngspice numbers a noise analysis' two plots after the analyses before it,
  so in the front-end deck the densities sit in noise3 after two ac runs. The deck takes the totals first and
  then steps back one plot with ``setplot previous`` before it writes the density.
- **The density's own peak ended the band at 3.7 GHz.** The output noise density peaks at 447 kHz
  (1.42 uV/rtHz at tt), where the offset loop's peaking and the devices' flicker noise sit, and 20 dB below
  that peak was reached at 3.71 GHz while the density was still at a third of its 376 nV/rtHz plateau. The
  integral there was 18.35 mV against 18.80 mV over the whole sweep (scratch run ``p_tt``, extracted
  TIA). The band now ends where the density has fallen 20 dB below its peak above 100 MHz, the frequency
  below which the pulse response already leaves the loop's part to the model.
- **Noise over the band.** noise_v is the output noise integrated from 100 kHz to noise_band_hz, each interval
  as a power law as ngspice integrates it (to 2 GHz this gives 14.867 mV at tt against ngspice's 14.861 mV).
  Block measurements with the extracted TIA, runs as above:

  ====== ================ ================ ======== ===============
  corner noise_v to 2 GHz noise_v, band    band end total to 28 GHz
  ====== ================ ================ ======== ===============
  tt     14.86 mV         18.76 mV         6.00 GHz 18.80 mV
  slow   23.12 mV         26.12 mV         4.83 GHz 26.18 mV
  fast   26.30 mV         37.74 mV         7.47 GHz 37.80 mV
  ====== ================ ================ ======== ===============

- **Decision time against level.** decide_mv and decide_ps come from ``benches/sampler_time.sp`` at the
  corner, and the scalar decide_ps (20 mV only) is gone. Block measurements, runs as above, schematic sampler:

  ====== ==== ==== ==== ==== ====== ====== ============
  corner 20   5    2    1    0.5    0.2    regen_tau_ps
  ====== ==== ==== ==== ==== ====== ====== ============
  tt     177  216  246  269  293    326    34.8
  slow   226  275  314  345  378    424    47.8
  fast   136  165  185  201  217    239    23.4
  ====== ==== ==== ==== ==== ====== ====== ============

  The 20 mV entry reads 177, 226 and 136 ps, where the old block deck's 20 mV figure read 163, 208.75 and
  122.9 ps in the clean-clone run. The two decks set up the decision differently, and the difference was not
  traced further.
- **The run key followed a library's section names as files.** Outside signoff the header reads the kit with
  ``.lib .../sky130.lib.spice tt``, and the run key's digest took each ``.lib tt`` line inside the library for
  an include, so ``make params`` stopped with "No such file or directory: .../combined/tt". Only ``.lib`` lines
  with a file and a section are now followed.
- **Model bench and lane share every block run.** ``signoff sim signoff/klarit.toml model --corner tt``
  (scratch run ``model_tt``) and the lane at tt (scratch run ``lane_tt``) ran the block decks
  once: the lane's run holds a ``.reused`` file for all six decks, and its 10 uApp point reuses the four that
  do not depend on the photocurrent. The model bench's parameter file equals the one from the emulated run
  above in all 1360 entries.

Timing against the model
------------------------

The lane prints the mean phase of the LA output's rising and falling zero crossings over the compared window,
each taken from the last ck_i rising edge at vdd/2 modulo 500 ps, and averaged on the circle as the model's eye
run does. timing_error_ps is the larger of the two differences from the model's eye run at the handed code,
taken on the same circle. lane_margin_ps is the smallest distance from any crossing to a ck_i or ck_ib rising
edge, and lane_margin_codes the same in codes of 15.625 ps.

- **Offline check on the clean-clone run's waveforms.** From ``analog.txt`` of the clean-clone lane runs of
  commit 8cb3b78 (extracted TIA): tt (code 13) rising 254.68 ps, falling 254.64 ps, margin 240.1 ps
  (15.37 codes); slow (code 12) 256.86 and 258.96 ps, 229.3 ps (14.67 codes); fast (code 14) 256.15 and
  253.08 ps, 240.5 ps (15.39 codes), against a model margin of 15 codes at each.
- **Lane runs with the timing row.** ``signoff sim signoff/klarit.toml lane --corner C -j 2`` on the shared
  tree as it stood at each run, with the extracted TIA and the other blocks' schematics. The model and the
  sampler were being changed by other work at the same time. The tt run's block measurements match the
  committed cells, and the slow run's sampler was already a changed one (trim_step_mv 1.372 against 1.523
  from the committed cells at slow).

  ============= ==== ====== ====== ========= ======= ======= ========== ========== ======== ====== ============
  run           code errors eye mV model eye rise ps fall ps model rise model fall error ps margin model margin
  ============= ==== ====== ====== ========= ======= ======= ========== ========== ======== ====== ============
  tt, 20 uApp   13   0/272  267.19 274.27    254.68  254.64  247.95     247.94     6.73     15.37  15
  tt, 10 uApp   13   0/272  142.59 160.75    256.22  254.71  247.89     247.88     8.33     14.96  15
  slow, 20 uApp 12   0/272  353.10 350.89    256.85  258.94  253.50     253.54     5.40     14.67  15
  slow, 10 uApp 12   0/272  215.92 226.41    259.14  261.45  253.46     253.50     7.95     13.52  15
  fast, 20 uApp 14   0/280  322.08 331.87    256.00  253.33  250.92     250.92     5.08     15.39  15
  fast, 10 uApp 14   0/280  255.87 263.16    261.01  253.32  250.89     250.88     10.12    14.85  15
  ============= ==== ====== ====== ========= ======= ======= ========== ========== ======== ====== ============

  Margins are in codes, the lane's from its crossings and the model's from its eye run. Runs:
  scratch run ``lane_tt``, ``lane_slow`` and ``lane_fast``. model_timing (at most 20 ps) is met in
  each. With the changed sampler the lane runs' block measurements gave decision times of 223, 268, 301, 326,
  351 and 386 ps at slow (regen_tau_ps 36.9) and 132, 156, 172, 184, 197 and 215 ps at fast (18.7), and
  noise_v of 26.12 mV (band 4.83 GHz) and 37.74 mV (7.47 GHz).
- **Cost.** In the emulated tt run (scratch run ``p_tt``, one thread each) the block decks took 35.1 s
  (front end, noise now to 30 GHz), 11.3 s (LA), 15.7 s (sampler, without its old 20 mV timing run), 146.2 s
  (clock path, which now always runs its -40 and 85 C steps and ignores the one at the corner's own
  temperature) and 41.8 s (deserialiser), and the sampler's timing deck 54.9 s (``p_tt2``).
- **Parameter file of the logic bench.** ``tests/cases/model_tt.params`` was written again with
  ``tools/block_params.py --out`` outside signoff (kit ``.lib`` header, extracted TIA) from the shared tree at
  17:25, whose sampler schematic was being changed by other work. It holds the new names and reads back in the
  model's eye bench (code 13: eye 274.28 mV, margin 15 codes, crossings 247.95 and 247.94 ps). It should be
  written again once the sampler is settled.


Sampler decision time
---------------------

``benches/sampler_time.sp`` times the StrongARM and its SR latch against input level. The sampler sees the
LA output as 200 ohm sources at vdd - 0.1 V with 40 ps edges, a 1 GHz clock through 100 ohm with 40 ps
edges, trims at code 0 and the flop-input load on q, as in the sampler bench. Each level (20, 5, 2, 1, 0.5
and 0.2 mV) is applied above and below its threshold after a decision 20 mV the other way. The figure is the
slower polarity's time from the clock's 50 % crossing to the later of q and qb crossing vdd/2. A level that
has not flipped both outputs before the clock falls is run again with a 2.5 ns high phase, and the bench
says so. ``regen_tau_ps`` is the least-squares slope of time against ln(level) over 2 to 0.2 mV. One run
took 54 CPU-s at tt, 27 C (``signoff sim`` with one temperature, scratch run ``try4``).

- **alter passes six digits.** A value handed to ``alter`` as text through ``$&`` keeps only six significant
  digits unless ``numdgt`` is raised, so 0.2 mV added to a 1.7 V source would move in 10 uV steps. The level
  sits in its own small source in series with the common-mode source.
- **The sampler remembers its last decision.** A threshold found after a decision one way and levels applied
  about it gave polarities that differed by 43 ps at 0.2 mV (tt, scratch run). The threshold after a 1 minus
  the one after a 0 (``memory_mv``) is 0.25 to 2.7 mV at tt and fast, where the sampler leans towards the
  other decision, near zero at ss, 85 C and -1.2 to -1.7 mV at ss, -40 C. The bench therefore searches
  both thresholds, to 10 uV, and times each polarity against its own. The polarities then agree within
  10 ps at every level. The offset bench's 0.31 mV search resolution and its alternating input lie inside
  this memory.
- **Thresholds from the regenerating nodes.** Near the threshold the SR latch flips late or not at all, so
  the search reads the sign of latchp - latchn 40 ps before the clock falls. A 1 ps step ceiling instead of
  2 ps moved no threshold and no time (tt, scratch run).
- **Long-phase window.** The first long-phase run still ended its window at 820 ps after its start, so
  0.2 mV at ss, -40 C was reported as unresolved. The window now ends where the long phase ends.
- **Earlier 0.2 mV figure.** The design review quotes 1,341 ps at 0.2 mV at tt. With both thresholds found to
  10 uV the same level takes 326 ps at tt, 27 C, and 2 to 0.2 mV follow t0 + tau ln(V0/v) with tau = 35 ps.
  That older bench was not rerun. A threshold search that stops at 0.31 mV, coarser than the level, would
  explain the difference.

Decision times before the change below, schematic, standard-threshold latch pairs (``signoff sim`` of
``sampler_time``, scratch runs ``{tt27,tt,slow,fast}``, ps):

======  ======  =====  ====  ====  ====  ======  ======  ==========  ==============
Corner  Temp    20 mV  5 mV  2 mV  1 mV  0.5 mV  0.2 mV  tau (ps)    memory (mV)
======  ======  =====  ====  ====  ====  ======  ======  ==========  ==============
tt      27 C    177    216   246   269   293     326     34.8        0.69
tt      -40 C   163    206   241   270   300     340     43.0        0.25
tt      85 C    186    222   249   270   292     324     32.6        1.21
slow    -40 C   207    267   330   392   466     581 *   109.4       -1.50
slow    85 C    226    275   314   345   378     424     47.8        -0.02
fast    -40 C   136    165   185   201   217     239     23.4        1.03
fast    85 C    163    194   218   238   259     288     30.4        2.11
======  ======  =====  ====  ====  ====  ======  ======  ==========  ==============

\* measured with the 2.5 ns high phase, because both outputs flipped only after the 1 GHz clock fell.
Slow is ss, 1.71 V, and fast is ff, 1.89 V. The corner temperatures of slow and fast are 85 C and -40 C, so
those two runs are the corner-temperature runs as well (seven distinct runs for the nine points).

Late decisions at ss, -40 C
---------------------------

Every sampler's deadline is taken as the earlier of its clock's fall (500 ps after its edge, where the
StrongARM resets and the SR latch holds) and the edge that retimes it (d0 1000 ps, e0 and e1 750 ps, d1
500 ps), less a flop set-up of about 30 ps, so it is 470 ps for all four samplers. Interpolating the table in
ln(level), the standard-threshold sampler misses 470 ps below 0.48 mV at ss, -40 C, below 0.080 mV at ss,
85 C, and below 0.011 mV at every tt and fast point.

A data sample is ±A plus Gaussian noise of sigma, and it decides late when its magnitude is below that level
(v), so the rate is about 2 v φ(A/sigma)/sigma, which is 2 v A/sigma² times the noise-limited error rate. We
took A as half the lane's eye at the sampling phase at 20 uApp (353.0 mV at slow, CI lane run, 85 C; no lane
eye exists at -40 C) and sigma as the model's noise_v at slow (23.1 mV, 2 GHz band) or 14 % higher (26.4 mV)
for the whole output band after the design review's S9:

- Standard pairs at ss, -40 C: late decisions at 3.7e-15 (2 GHz band) and 2.7e-12 (whole band), which is 25
  to 33 % of the noise-limited rate at the same conditions (1.1e-14 and 1.1e-11). That is not negligible
  against 1e-12, so the regeneration was made faster.
- The edge samplers see inputs near zero at every transition, so their late votes are far more common (of
  the order of 2 v/(sigma √(2π)), about 1.5 % of transition votes at 0.48 mV for an assumed 25 mV
  spread). They are counted as wrong votes, not as bit errors.

The estimate above takes the limited eye as the signal. The model adds its noise before the LA's tanh,
where the signal is not yet limited, and its own estimate gives a Q of 9.8 at 20 uApp at slow (model bench,
below), which puts the late data decisions of the standard pairs below 1e-20. The faster latch is kept for
the edge samplers, whose late votes at ss, -40 C fell from about 1.5 % of transition votes, and for the
margin at cold.

Attempts at ss, 1.71 V, -40 C, each a full ``sampler_time`` deck on a copy of the sampler with one change
(scratch runs ``partb/NAME``, schematic):

===========================================  =====  ======  ======  =======  ===========
Change                                       20 mV  0.5 mV  0.2 mV  tau      memory
===========================================  =====  ======  ======  =======  ===========
none (``base``)                              207    466     581 *   109 ps   -1.5 mV
NMOS latch pair 5 to 8 um (``latn8``)        214    523     658 *   129 ps   -8.4 mV
PMOS latch pair 2 to 4 um (``latp4``)        214    455     557 *   98 ps    -3.5 mV
NAND set pfet 4 to 2 um (``pset2``)          237    450     545 *   91 ps    -0.5 mV
lvt NMOS latch pair (``latnlvt``)            191    364     427     64 ps    -1.3 mV
lvt PMOS latch pair, L 0.35 (``latplvt``)    209    362     409     49 ps    -2.0 mV
both pairs lvt (``bothlvt``)                 194    312     347     37 ps    -1.7 mV
lvt PMOS pair 4 um, L 0.35 (``latplvt4``)    217    348     385     39 ps    -5.5 mV
===========================================  =====  ======  ======  =======  ===========

\* long phase. Wider standard devices add as much capacitance to the latch nodes as gm, and the PMOS pair
turns on only after the latch nodes have fallen by a cold ss threshold. Both pairs as lvt devices (nfet
5/0.15, pfet 2/0.35, the kit's shortest lvt pfet) is the change kept in ``spice/sampler.sp``.

- **The lvt latch cut the trim's reach.** With both pairs lvt the latch starts earlier in the integration,
  where the PMOS trim units weigh less. The trim moved the threshold by +43.1/-44.6 mV at codes 31 and -32 at
  tt (standard pairs +48.1/-49.6 mV), +40.3/-41.6 mV at slow and +41.5/-43.7 mV at fast, with steps of 1.50,
  1.38 and 1.50 mV over codes -8 to 8. Fewer always-on load units on the integrating nodes restore it:

  =============  ==========================  ==========================  ==========================
  Load units     tt (27 C)                   slow (ss, 1.71 V, 85 C)     fast (ff, 1.89 V, -40 C)
  =============  ==========================  ==========================  ==========================
  14, standard   1.69 mV, +48.1/-49.6 mV     1.53 mV, +44.5/-46.0 mV     1.67 mV, +47.5/-48.8 mV
  14, lvt        1.50 mV, +43.1/-44.6 mV     1.38 mV, +40.3/-41.6 mV     1.50 mV, +41.5/-43.7 mV
  10, lvt        1.57 mV, +45.5/-47.1 mV     1.51 mV, +43.0/-44.6 mV     not run
  8, lvt         1.62 mV, +46.8/-48.5 mV     1.59 mV, +45.0/-46.5 mV     1.67 mV, +46.6/-48.1 mV
  6, lvt (kept)  1.68 mV, +48.3/-50.0 mV     1.67 mV, +46.9/-48.5 mV     1.62 mV, +47.4/-49.1 mV
  =============  ==========================  ==========================  ==========================

  Each entry is the step over codes -8 to 8 and the shift at codes 31 and -32, from a copy of the block
  measurement's bisection (13 steps over +-160 mV, 40 ps step ceiling, schematic) at each code, runs in
  scratch run ``trim``. With 6 units the lvt latch kept its speed at ss, -40 C (350 ps at 0.2 mV,
  tau 38 ps, ``partb/lvtload6``; 349 ps with 8 units).

Bandwidth searches
------------------

``tests/test_bandwidth_search.py`` takes the control lines of the tia and frontend benches from their
section comments (``* TRANSIMPEDANCE AT 100 MHZ`` and ``* TRANSIMPEDANCE AND BANDWIDTH`` up to ``* NOISE``)
and runs them on decks of known answer in ``tests/cases``: one real pole between tiap and tian for the tia
search, and two equal buffered poles to laoutp beside one pole at the TIA output for the frontend search.
The expected frequency is where the response is 3.0 dB below its level at 100 MHz, and the test allows 5 %.
Both searches land within 0.05 % (tia: 0.810, 2.000 and 5.987 GHz for poles at 0.8, 2 and 6 GHz; frontend:
1.610 and 0.653 GHz for two poles at 2.5 and 1 GHz, 3.993 and 1.503 GHz at the TIA output). No comment
line was added to either bench. pytest ran the five cases in 0.2 s.

Trim budget
-----------

The architecture's block table asks for a trim of +-50 mV in 1.6 mV steps. The code is 6-bit two's
complement, -32 to +31, so a linear trim reaches +31 and -32 steps. A positive reach of 50 mV needs a step of
at least 50/31 = 1.613 mV, and a 1.6 mV step reaches only +49.6 mV, so the two figures cannot both hold
for a linear 6-bit trim. Either the step is read as about 1.6 mV, or the reach as +49.6/-51.2 mV. The trim's
codes, units and drivers are unchanged. Only its always-on load was cut, to hold the step and reach of the
standard latch with the lvt latch (above).

Figures on record for the shipped trim with standard latch pairs:

- The block measurement's step over codes -8 to 8 in the last clean-clone CI run: 1.704, 1.523 and 1.724 mV
  at tt, slow and fast (``trim_step_mv`` in the model bench's parameter files).
- The design notes give 1.66, 1.56 and 1.80 mV and a reach of -48 to +49 mV at tt.
- A copy of the block bisection at codes 31 and -32 (scratch run ``trim/std_*``): +48.1/-49.6 mV at
  tt, +44.5/-46.0 mV at slow (85 C) and +47.5/-48.8 mV at fast (-40 C), with steps of 1.69, 1.53 and
  1.67 mV. The end codes average 1.55, 1.43 and 1.53 mV per code, below the local step, because the upper
  bits weigh a little less than binary.
- The sampler bench's 30 mismatch samples in that CI run used codes -7 to 8 and left at most 3.28, 3.59 and
  4.53 mV at tt, slow and fast, with raw offsets up to 13.6 mV, so they never reach the ends of the trim.

Sampler as changed
------------------

``spice/sampler.sp`` now has lvt devices in both cross-coupled pairs (nfet 5/0.15, pfet 2/0.35) and 6
always-on load units on each integrating node instead of 14.

Decision times, schematic (``signoff sim`` of ``sampler_time``, runs in
scratch run ``final/time_{tt27,tt,slow,fast}``, ps):

======  ======  =====  ====  ====  ====  ======  ======  ==========  ==============
Corner  Temp    20 mV  5 mV  2 mV  1 mV  0.5 mV  0.2 mV  tau (ps)    memory (mV)
======  ======  =====  ====  ====  ====  ======  ======  ==========  ==============
tt      27 C    173    207   230   247   265     290     26.1        1.00
tt      -40 C   156    188   211   228   245     267     24.3        0.37
tt      85 C    184    220   245   266   287     316     30.8        1.69
slow    -40 C   193    232   263   289   315     350     37.8        -1.21
slow    85 C    222    268   301   326   351     386     36.9        0.18
fast    -40 C   132    156   172   184   197     215     18.7        1.30
fast    85 C    158    190   215   233   253     278     27.5        2.73
======  ======  =====  ====  ====  ====  ======  ======  ==========  ==============

Every level resolved within the 500 ps high phase. The stretch row sampler_decide_1mv (at most 500 ps) reads
228 to 326 ps over the six -40 and 85 C points.

The 470 ps deadline is now missed below 0.0086 mV at ss, -40 C and 0.022 mV at ss, 85 C, which is now the
worst point, and below 0.002 mV elsewhere. With the same eye and noise as above the late data decisions come
to 6.6e-17 (2 GHz band) and 4.8e-14 (whole band) at ss, -40 C and 1.7e-16 and 1.2e-13 at ss, 85 C, at most
1.5 % of the noise-limited rate at the same conditions, so they are negligible against 1e-12. Late edge
votes fall to about 0.07 % of transitions at ss, 85 C.

Sampler bench, 30 mismatch samples at each corner (``signoff sim`` of ``sampler`` with ``-j 2``, runs in
scratch run ``final/offset_*``, schematic), against the last clean-clone CI run on the standard pairs:

=========================  ======================  ======================  ======================
Figure (range over 30)     tt                      slow                    fast
=========================  ======================  ======================  ======================
offset_mv after trim       0.16 to 3.59 (3.28)     0.16 to 2.97 (3.59)     0.16 to 3.91 (4.53)
offset_raw_mv              0.16 to 14.53 (13.59)   0.16 to 13.91 (13.59)   0.16 to 14.84 (13.59)
trim_code                  -7 to 8 (-7 to 7)       -6 to 8 (-7 to 8)       -6 to 8 (-7 to 7)
t_decide_ps, mean          157.4 (162.4)           203.4 (208.8)           119.8 (123.1)
power_uw, mean             411.9 (427.3)           372.4 (386.9)           450.9 (466.7)
kick_common_mv, mean       35.4 (33.8)             26.7 (25.5)             49.8 (47.6)
clk_cap_ff, mean           19.41 (19.37)           19.02 (18.94)           19.71 (19.69)
=========================  ======================  ======================  ======================

CI figures in parentheses. The sampler_offset row (at most 12 mV) holds at every corner. Each corner took
about 6 CPU-minutes (342 to 372 s user time).

The planted fault that narrows one input device to 7 um still leaves an offset beyond the trim's reach, with
less margin. In the block bisection on the changed sampler its threshold at code 0 is -62.9, -55.6 and
-92.7 mV at tt, slow and fast, and code -32 leaves -8.7, -5.0 and -39.6 mV, so calibration still ends at an
end code with the sign unchanged. On the standard pairs at tt the same fault gave -69.4 mV and left -16.3 mV
(scratch run ``trim/fault_*``, ``stdfault_tt``). The fault check itself was not run.

Planted faults
--------------

- **The input-pair fault stopped a block measurement instead of failing model_bits.** In the clean-clone run
  of b9c0527 the fault put the sampler's threshold at -92.7 mV at fast, outside the first threshold search of
  sampler_time, which widened only to +-80 mV. The block measurement stopped, the model bench printed no bits
  at fast, and the faults check counted an error, not a failure. At slow the threshold sat only 7 mV past the
  trim's reach, the -300 ppm run's drawn offsets brought calibration through, and that run alone counted
  1,000,224 bits, which met model_bits as the sum of both runs. The first search now widens to +-160 mV, as the
  offset search does, and model_bits is the smaller count of the two runs, so each run must reach 10^6 bits,
  as the model run's own rule says. With the fault the sampler_time deck at fast now finds -100.7 mV at
  -40 C and times every level (scratch run of ``signoff sim`` on a patched copy).
- **An interpolator slip could not fail a model row.** A slip of one unit (its outputs crossed, its I and Q
  crossed, or its Q inputs crossed) moved the phase table by 20 to 26 ps and gave no model error, and the Q
  amplitude cut to 0.28 of nominal still gave none. The Q pair's gates crossed in every slice made the measured
  table run backwards, and the model stopped at set-up because the clock phases at code 0 were out of order,
  which is an error of the bench and not a failed row. A thicker shaping capacitor on one PI output left the
  scanned width at 24 codes.
- **A mirror slip in the bias block was caught only while the margin was thin.** The LA's NMOS reference diode
  at m=2, like its PMOS copy, takes 19 to 24 dB off the LA. It gave 4,779 model errors at tt before the trim and
  the clock buffer changed, and none afterwards (scanned width 20 codes), because the model's eye at 20 uApp is
  set by noise at the sampler and barely by gain. It was dropped as the model fault.
- **The model fault is an offset slip in the sampler's input pair.** One device of the pair at 7 um instead of
  10 um gives every sampler 69 mV of offset at tt, beyond the trim's reach, so calibration fails on the model,
  the retry fails too, and the training code gives up. Two bench changes came with it. The block measurement's
  threshold search now reaches +-160 mV, so a sampler past the trim's reach is still measured (at +-80 mV the
  same slip stopped the bench). A model run whose training code gives up now counts no bit, prints the bits of
  the other run alone, and leaves out errors, lock time and scan width, so the row model_bits fails with a value
  and model_errors is not measured, where before the whole bench stopped.
- **The logic fault stopped applying, then stopped being caught.** The vote logic rewritten for the flow moved
  the lines of cdr_vote_sense.patch, so the patch failed in a clean-clone sign-off run, and it was made again
  against the new cdr.sv with the same slip. The next run applied it, but under the broken CDR the training
  code gives up in the two eye-scan cases, and the logic bench counted that as an incomplete run (exit 1), which
  is an error of the bench and no catch. A case whose model run prints train_error is now a complete, failed
  case. With the fault the bench then prints 14 failures in 157 checks.
- **The crossed LA stage shows only in the operating point.** With the fourth stage's inputs crossed the
  offset loop's feedback turns positive, and at every frontend point the operating point latched with the
  signal sink fully on and the LA output at a rail (-16 to -10 dBOhm). Positive feedback gives the same ac
  magnitude as negative feedback, so were ngspice to settle on the balanced operating point the frontend rows
  would pass, and la_eye or the lane would catch it at far higher cost.

Bench run time
--------------

The sign-off of the first lane took 161 CPU-minutes (sampler 47, lane 56, la_eye 23, pi 20, deser 16). Each
change below was checked against the figures it could move at tt and slow.

- **Sampler.** ``reset`` after ``alterparam`` reloaded the kit's models for every trial (31 per sample, about
  23 % of the CPU), so sources are now set with ``alter``. The bisection resolves 0.31 mV, where it resolved
  0.04 mV inside a band of about 0.5 mV in which decisions already alternate. The raw search starts at +-20 mV
  and the trimmed one at +-10 mV, and a search that ends at the edge of its window is run again over +-80 mV. The
  decision-time run steps at up to 3 ps. The CPU per sample fell to 52 %, and every figure moved by less than
  its resolution.
- **la_eye.** The eye is taken from 10 to 82 ns instead of 20 to 92 ns, still 144 bits, with a 20 ps step
  ceiling. Width and height moved by at most 0.0007 UI and 0.03 mV. CPU fell to 35 %.
- **pi.** KLU, a 10 ps step ceiling and a first step at 10.37 ns. A 2.5 ns dwell gave code-parity phase errors
  of up to 2 ps, so the dwell stays at 3 ns. INL moved by at most 0.06 ps. CPU fell to 47 %.
- **deser.** A 40 ps step ceiling saved only 10 % and moved the clock-to-q figures by 2.7 to 4.4 ps, and source
  stepping lands in another state of the un-reset nodes, so the bench is unchanged.
- **Lane.** The lane no longer runs its front-end delay transient or its phase-table runs, and its transient
  starts from node sets of its own operating point.

With the model, the logic bench and the block measurements added, ``make test`` on a clean clone took 70.9
and 74.0 CPU-minutes in two runs (user and system of every process, as it prints at its end) and about 13
minutes on 8 cores. With the drawn TIA, whose own sign-off run takes about 25 CPU-seconds, two clean-clone
runs took 71.3 and 84.0 CPU-minutes and about 16 minutes each.

- **The flow.** One whole run of ``flow/run.sh`` takes 12 to 15 minutes on its 4 cores and 30 to 39
  CPU-minutes (30.2 minutes of user time in the release run). The model fault reruns the model bench at three
  corners (about 6.5 CPU-minutes), and signoff reruns clean benches to show that each faulted row passes
  without its fault.

Bench run time, second pass
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The last clean-clone ``make test`` took 185 CPU-minutes. We measured each deck bench with ``signoff sim`` at
tt (user and system time of the whole command) and ran copies of the same decks with ``rusage all`` appended,
one ngspice process a thread. Figures are from the schematic. The LA eye ran with ``--schematic`` because the
TIA's extraction was being redrawn. The block measurements ran from a lane netlist of the same day with the
corner's header. CPU times of identical runs differed by up to 15 % on the shared machine, so
iteration and time-point counts were compared as well.

Where the time goes:

- Every deck bench spends 75 to 90 % of its analysis time in device evaluation (``Matrix load time``). The
  sampler searches, the interpolator and the LA eye take their time points at the step ceiling (460 points a
  search run at 10 ps, 20,637 over the interpolator's 202 ns, 4572 over the eye's 82 ns).
- The deserialiser bench is not step-bound. Its four clocks and eight PWL streams place about 3300
  breakpoints in 150 ns, and the step is cut after each edge, so the run takes 11,486 points and 48,904
  iterations at tt (353 CPU-s).
- The lane is not step-bound either. 24 ns of its transient take 1867 points (12.9 ps on average), 312 of
  them rejected by the truncation error, and 4.6 iterations a point, about 115 CPU-s at tt. A 40 ps ceiling
  saved 4 %, ``itl4=30`` changed no count (the rejections are not Newton failures) and ``method=gear`` took
  12 % longer.
- The lane netlist expands to 299,000 lines. With the start-up file that signoff gives every run
  (``ngbehavior=hsa``, ``ng_nomodcheck``) ngspice reads it in 14.5 CPU-s, without it in 91 CPU-s.
  Hand runs of ``tools/lane.py`` now write the same file, because they missed it. of ``tools/lane.py`` miss the file.
- ``.options bypass=1`` cut the deserialiser by 16 % with every figure within 0.003 ps, but on the lane it
  changed the decoded words, the supply charge by 5.6 % and the eye height from 213.9 to 196.2 mV over 24 ns.
  It is used nowhere.

Changes:

- **Sampler searches at a 40 ps step ceiling.** The trim search and the threshold bisection used the default
  ceiling of 10 ps. Near the threshold the decisions already alternate, so the threshold found depends on the
  step. Samples 1 to 10 at tt, searched at 5 ps and at 10 ps, differ by up to 0.63 mV raw, and sample 10
  trims to code -4 at 10 ps and -3 at 5 ps. The searches at 40 ps lie inside that spread.
  The decision-time run keeps its 3 ps ceiling. 30 samples took 604 CPU-s at tt and now take 346, and 568 and
  374 at slow. The worst trimmed offset stays 3.28 mV at tt and moves from 3.28 to 3.59 mV at slow (limit
  12 mV), the worst raw offset from 13.91 to 13.59 mV at both, and the slowest decision stays 164.25 ps (tt)
  and 211.1 ps (slow). A single sample moves by up to one trim step (1.9 mV) where its trim search lands on
  the neighbouring code, as it also does between 5 and 10 ps.
- **Block sampler search at 40 ps.** The model's sampler measurement bisects 36 times at the default ceiling.
  At 40 ps it takes 23.9 instead of 39.5 CPU-s at tt and 25.6 instead of 36.8 at slow. The offset stays
  within one 0.08 mV bisection step of zero, the trim step moves from 1.660 to 1.699 mV (tt) and from 1.558
  to 1.523 mV (slow), and the decision time stays 163 and 208.75 ps. Setting the sources with alter instead of
  ``alterparam`` and ``reset`` gave the same thresholds and no saving, because the combined models reload in
  well under a second, so the deck keeps its resets.
- **Block phase table at a 20 ps ceiling and 10 ns of settling.** At 20 ps instead of 10 ps the table took 65
  instead of 108 CPU-s at tt. Every code moves by 1.4 ps together (spread 0.7 ps), no step by more than 0.55
  ps, and the supply sensitivity reads -225.8 instead of -230.1 ps/V. The edge at code 0 moves by 0.06 ps
  (165 fF) and 0.16 ps (lane load) between 10.37 and 20.37 ns after the start, so the first step and the
  supply and temperature runs now end at 10.37 ns, as in the pi bench.
- **LA eye at a 40 ps ceiling.** One run took 56.7 CPU-s at 20 ps and 40.9 at 40 ps (tt, -40 C). The eye
  width moves from 0.9842 to 0.9873 UI (tt, -40 C), 0.9897 to 0.9943 UI (tt, 85 C), 0.9698 to 0.9774 UI (slow,
  -40 C) and 0.9879 to 0.9941 UI (slow, 85 C), against a limit of 0.6 UI, and the height by at most 0.2 mV.
- **Interpolator at a 20 ps ceiling.** At 20 ps instead of 10 ps the pi bench took 41.6 instead of 68.8
  CPU-s (tt, -40 C, 165 fF), with every code 1.3 ps later and INL 0.07 ps higher. With the lane load below and
  ideal held sampler inputs, the deck stopped on a time step too small at the code step at 130.37 ns (slow,
  85 C). With the held levels behind their source resistances it runs at all nine corner and temperature
  points, and at slow, 85 C its INL reads 16.39 against 16.26 ps at 10 ps.

Clock buffer load:

- **Real loads on clkbuf.** The pi bench and the block phase table loaded ck and ckb with 165 fF each. Both
  now load them with what ck_i and ck_ib drive in the slice: one sampler each (inputs held 50 mV apart at
  the LA output level through the LA's 200 ohm and the bias block's 2 kohm, so it decides every cycle), the
  deserialiser's 19 flops on ck_i and its 3 flops and balance dummies on ck_ib, and 30 and 20 fF of wire
  (150 um of met2 in the slice plus the deserialiser's own).
- ngspice ignores m on a subcircuit instance (three flops with m=3 drew a third of the clock charge of three
  instances), and 22 flop instances doubled the CPU time of a 40 ns clock deck (66.8 against 33.2 CPU-s).
  One flop of each group is simulated and a current-controlled source draws the clock current of the
  others. Its ck edges match those of 22 instances to 0.01 ps.
- With ideal held levels the phase table stopped at slow on a time step too small at a code step (160.37 ns). Through the source resistances it runs at every corner, and the pi bench's figures
  at slow, 85 C are the same with and without them.
- The real load is lighter than 165 fF. The pi bench's mean clkbuf delay falls from 247.1 to 235.7 ps (tt,
  -40 C), 227.3 to 217.0 ps (tt, 85 C), 340.2 to 323.8 ps (slow, -40 C) and 288.2 to 274.6 ps (slow, 85 C).
  INL moves from 20.96 to 20.93, 17.83 to 17.88, 19.76 to 19.75 and 16.32 to 16.39 ps, and reads 24.86 ps at
  fast, -40 C against 25.0 ps in the release runs (limit 40 ps). Every point keeps 64 codes and no backward
  step. The buffer's current falls from 1.28 to 1.07 mA (tt, -40 C).
- The block phase table moves by -10.6 ps (tt), -13.6 ps (slow) and -8.1 ps (fast), each code within 0.9 ps
  of that shift. Its supply sensitivity reads -216.0, -276.9 and -156.7 ps/V instead of -230.1, -294.1 and
  -167.4, and the delay from 27 to 85 C 66.9 instead of 70.3 ps at slow.
- The two samplers cost more than the rest of either deck (2453 equations against 1089 in the pi bench). A
  pi run takes 128 CPU-s at slow, 85 C instead of 65, and the block phase table 189, 195 and 209 CPU-s at tt,
  slow and fast instead of 108, 77 and 89, after the savings above.

Balance at the benches' corners, CPU-seconds before and after (tt and slow measured, fast where said):

- sampler, 30 samples a corner: 604 and 346 (tt), 568 and 374 (slow), after 392 at fast.
- la_eye, one run: 56.7 and 40.9 (tt, -40 C), about 58 and 41 (slow), after 40 at fast.
- pi, one run: 68.8 and about 130 to 160 (tt), 65 and 128 (slow, 85 C).
- block measurements, sampler deck: 39.5 and 23.9 (tt), 36.8 and 25.6 (slow), after 29.7 at fast.
- block measurements, phase table: 108 and 189 (tt), 77 and 195 (slow), 89 and 209 (fast).
- deser, lane transient: unchanged.
- model bench at tt with every change (schematic): 348 CPU-s, of which the phase table about
  180 and the sampler deck 26. It reads 0 errors over 2,000,320 bits, lock in 6.592 us and a scan width of
  25 codes.

The real clock load costs about as much as every other change here saves. Over the benches' corners in CI
(90 sampler samples, six LA eye runs, nine pi runs, seven block measurements in the model and lane benches)
the step and settling changes alone save about 22 CPU-minutes, and the real load in the pi bench and the phase
table adds about 28.

Bench run time with the supply network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **make test misses its budget.** The clean-clone runs of commits 2157aa2 and ab20323 took 236.4 and 256.5
  CPU-minutes and 50 and 53 minutes on 8 cores, against 180 CPU-minutes and about 30 minutes. Summed over its runs (from the run
  folders' times, one thread a run except the flow) the lane took 75 minutes for four runs, of which the
  block measurements are about 7 a run, the interpolator bench 22 for nine runs, the sampler 19, the flow 18.5
  on its 4 threads, the model bench 17, the model fault's reruns 15 and the deserialiser 15. Three attempts
  are recorded above: step ceilings and shorter settling in the sampler, LA-eye, interpolator and phase-table
  decks saved about 22 CPU-minutes, and clkbuf's real load spent them again; a 40 ps ceiling on the lane saved
  4 % and was not kept; the flow on two cores saved nothing. The flow's rows are the last of the locked file,
  so its bench starts about 16 minutes into the run and sets the wall time. The budget stays open in
  ``signoff/pending`` (ci_time). The next places to look are the block measurements that the lane, the model
  bench and the model fault repeat ten times per run (the phase table alone takes about 3 CPU-minutes a time
  with the real load) and the lane's transient (about 10 CPU-minutes a run).

Bench run time, shared block runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of d7da597 took 232.5 CPU-minutes and 48 minutes. Its run folders show where the time
went: the lane's four runs 73.6 minutes (about 5.7 a run in block measurements and 10 to 13 in the transient),
the flow about 50 on its 4 threads, the interpolator bench 21.5, the sampler 18.4, the model bench 17.7 (almost
all block measurements), the deserialiser 14.5 and the three faults about 20.

- **The same block decks ran seven times a run.** The lane and the model bench each measure the blocks at their
  corner, and the runs at 10 uApp repeat every deck that does not depend on the photocurrent. ``run_deck`` in
  ``tools/block_params.py`` now keeps each finished run in ``build/block_runs``, under a digest of the deck's
  lines, the content of every file that it includes, ngspice's version and its start-up file, and a deck with
  the same digest copies the log and data files back instead of running (``NAME.reused`` in the run folder
  names the source). A lock on each digest makes a second bench wait for the first. Comment lines, the
  start-up file's source path and the header's ``ipp`` parameter are left out of the digest, because the
  netlist names its bench, every copy of the project has its own path, and the decks take the photocurrent
  from the script. Each deck also drops the subcircuits that it does not instantiate, so a fault in one block
  leaves the other decks' digests alone. The model bench at tt then took 16 s instead of about 6 minutes, with
  a parameter file identical to the one it measured itself (``signoff sim`` of the model bench twice, and the
  lane at tt with the same figures as the clean-clone run). Tests in ``tests/test_block_params.py`` run a
  small deck twice, change a model file, and fail a deck.
- **Half the lane's Newton iteration went to the deserialiser.** A 10 ns piece of the lane deck spent 12.1 ms of
  device load per iteration with it and 5.4 ms without it. The word and shift flops are now 12-transistor
  single-phase clocked flops (Deserialiser, above). The same piece with a first rough flop of that kind took
  21 % less transient time. The deserialiser bench takes 45 % less CPU time.
- **pytest runs beside the sign-off.** ``make test`` starts the sign-off and pytest together (``make -j 2``),
  which saves the suite's three minutes of wall time.
- **A parallel make broke the flow.** The first clean-clone run with ``make -j 2`` stopped the flow at once
  with no rule for ``2_1_floorplan.sdc``: the flow's make inherited the job server through MAKEFLAGS and ran
  its steps out of order. ``flow/run.sh`` and the sign-off recipe clear MAKEFLAGS. The same run failed a pytest
  case on its 120 s hang guard while two flow experiments loaded the machine (load above 12). The guards on
  ngspice, vvp and the training-code images are now 30 minutes, which only a hung run reaches.
- **Flow settings saved less than their cost.** We ran the stock flow with run-time copies of
  ``flow/config.mk`` (scratch runs, routed block). At 30 %
  utilisation and a density of 0.45 the router started from 2681 violations instead of 3397, and with one
  site of padding each side of every cell pin access fell by a third. The run on 4 cores took 47.4
  CPU-minutes against 51.0, on a core of 174,013 um2 against 129,980 and at 22.48 mW against 20.98, so it was
  not kept. At the old floorplan with padding the router's antenna repair ran twice, and the run took 57.6
  CPU-minutes on a loaded machine (slack +0.152 and +0.103 ns). Skipping the router's second pin access gave
  the same block and saved 10.9 CPU-minutes, but the flow's second routing pass after antenna repair has no
  access points for the new diodes, and OpenROAD stopped on an assertion in two of three runs. CPU time moved
  more with the machine's load than with NUM_CORES. ``flow/config.mk`` is unchanged.
- **The budget is still missed.** The clean-clone run of 044926f took 206.3 CPU-minutes and 46 minutes, both
  configurations ending in SIGNOFF PASS. Its lane runs took 64 minutes in all, the model bench 0.6, the
  deserialiser 12.5, the interpolator bench 21 and the sampler 16, while the flow took 60 CPU-minutes (51
  before) and 23 minutes on its 4 threads beside the other benches. The flow starts about 11 minutes into the
  run (16.5 before), because the model bench ahead of it in the sign-off's order no longer holds four slots for
  six minutes, and the planted faults run after it for 10 minutes, of which the model fault's phase tables at
  three corners take most. The budget stays open in ``signoff/pending`` (ci_time). The run of 8cb3b78, whose SDC
  gives clk_word 15.1 ps of source latency at the least instead of 15.6 ps, took 233.4 CPU-minutes and 51 minutes. Its flow alone took 73.6 CPU-minutes and 27 minutes (setup slack
  0.133 ns, hold 0.094 ns, 21.07 mW): the 0.5 ps moved the timing repair, the routes and the router's work, so
  the flow's CPU time moves by 20 CPU-minutes or more with any netlist change.

Bench run time with the lock rule and the error estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **The run grew by 14 CPU-minutes, most of it in the flow.** The clean-clone run of b9c0527 took 247.8
  CPU-minutes and 57 minutes. Its flow took 80.0 CPU-minutes and 30 minutes on its 4 threads from 11 minutes
  into the run, and the sign-off's spec check ended with it. The lock rule, the losses count and the registered
  read data grow rx_logic from 6,136 to 6,919 generic cells (Yosys), and the 5 % net derate keeps the timing
  repair busier. The block decks add sampler_time at each corner (about 1 CPU-minute), a noise sweep to 30 GHz
  and both temperature steps of the clock deck at every corner, the sign-off adds sampler_time's six runs
  (about 6 CPU-minutes), and the logic bench grew from 8.8 to 10.6 CPU-minutes with its three new cases. The
  model bench's own model runs stayed at 12.6 CPU-seconds with the hand-off and sample runs of the error
  estimate added.
- **The run of 497d81d** took 252.8 CPU-minutes and 52 minutes, both configurations in SIGNOFF PASS. Its flow
  took 76.3 CPU-minutes and 29 minutes from 12 minutes in, and the planted faults 10.7 minutes after it, the
  input-pair fault now failing model_bits with 0 bits at every corner. The budget stays open in ``signoff/pending``
  (ci_time).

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

Bench run time with the supply network on every pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **The transient's start took source stepping at 85 C.** In the clean-clone run of 77afc27 the lane at tt,
  85 C took 25.6 minutes and at fast, 85 C 18.0, against 8.8 to 13.4 for every other lane. Its own operating
  point had converged directly, but the transient's start, from node sets of every node of it, failed dynamic
  and true gmin stepping and went on by source stepping (tt) or true gmin stepping (fast). The node sets on the
  logic current model's nodes, which only its ideal sources and shaping capacitors touch, were the cause: the
  same start without them converged directly in 1.8 s (scratch op of the tt, 85 C lane deck). The lane now
  leaves those nodes out, as it does the bench's supply nodes, and every lane's transient starts directly
  (``signoff sim`` of the lane at tt and fast, same figures as the clean-clone run).
- **CI's time.** The clean-clone run of 885189c, with nothing else on the machine, took 189.5
  CPU-minutes and 28.1 minutes on 8 cores (3a0c257: 192.1 and 28.5), both configurations ending as the README gives, against 180
  CPU-minutes and about 30 minutes (77afc27: 216.3 and 38.9, with the slow start above). Its run folders hold
  about 103 minutes of lane runs (ten points, four before this work, two of them repeated by signoff at slow,
  85 C and fast, -40 C, whose own temperatures the ripple row also names), 17 of the supply bench at nine
  points, after the command bench cut it from about 4.5 to 1.9 minutes a point (Supply bench, above), and
  15.5 minutes of the flow on its 4 threads. Every bench now runs its own block decks, about 8.6 CPU-minutes a
  run more than with the store. ci_time stays open in ``signoff/pending``; the wall time is within budget.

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

Second protection stage and ground tie
--------------------------------------

pad_esd now has two stages. The primary diodes (a diode_pw2nd_05v5 to vss and a diode_pd2nw_05v5 to vdd,
each of 6 fingers of 0.5 x 25 um, 306 um of perimeter) sit on the pad. A res_generic_po of w=32, l=6.6
(9.96, 11.50 and 8.69 ohm at tt, slow and fast) runs from the pad to core, and a secondary pair of one finger
of 0.5 x 20 um each (41 um of perimeter) sits at core. Every diode has rs_int=0 in operation. The signal
input and the dummy input carry the same network. The resistor's poly over field is estimated at 26 fF and
booked half on each side.

Every diode is judged with the kit's own ESD-diode resistance. The kit's sky130_fd_pr__diode_pw2nd_05v5_esd
and diode_pd2nw_05v5_esd put 1.1101 ohm in series with the junction (SKY130 combined models, diode models,
converted from xesd_ndiode_h_100). We take it for a diode of 408 um of perimeter, the primaries' former size,
and scale it by perimeter. This gives 1.48 ohm for each primary, 11.0 ohm for each secondary and 0.28 ohm for
each diode of the ground tie. The ESD bench passes ``well_ohm=1.11`` to both pad_esd instances and to the tie.

ground_tie joins vss_dig to vss_ck. A diode_pd2nw_05v5 (p+ on vss_dig, n-well on vss_ck) conducts when the
logic's ground rises, and a diode_pw2nd_05v5 (n+ on vss_dig, substrate on vss_ck) when it falls. Each has 32
fingers of 0.5 x 25 um (1632 um of perimeter). At 50 mV between the grounds the tie draws at most 3.6 nA (ESD
bench at slow, 85 C), so the logic's current stays on its own bond wire. It adds 1.07 pF between the two
grounds at 0 V (tt, a single .ac point on the tie alone), which the lane has not yet seen.

ESD bench
~~~~~~~~~

benches/esd.sp now holds the slice's whole supply network as rx_slice builds it: decoupling and a rail clamp
on each of the three rail pairs, the met3 strap between vss_fe and vss_ck, and the ground tie. It zaps the pad
against vss_fe and vdd_fe as before, and then vdd_ck, vss_ck, vdd_dig and vss_dig against vss_fe, positive and
negative, twelve cases in all. Two groups of gates between domains are added to the judged devices:

- the samplers' input devices (four of w=10, nf=2), gate on the output of the LA's last stage, source and bulk
  on vss_ck, drain on their precharge devices to vdd_ck. The series switch is left out, so the LA output sits
  straight on the gates;
- the D input of an rx_logic flip-flop (nfet_01v8 and pfet_01v8_hvt of 0.42 um, as in sky130_fd_sc_hd__dfxtp_1)
  on vdd_dig and vss_dig, driven high and low by two copies of the deserialiser's output inverter on vdd_ck and
  vss_ck.

For every case the bench prints the pin's peak against its return, each rail pair's peak, the peak across the
tie, the peak current in either series resistor, and the peak across each group of gates. gate_peak_v is the
worst of all. Before the zaps it sweeps a second tie over +-50 mV and prints ``tie_50mv_na``. A corner takes
about 10 s.

ESD figures
~~~~~~~~~~~

ESD bench, pad_esd, ground_tie and the supply network as schematics, TIA from its extracted layout, the kit's
ESD-diode resistance:

==============================================  ========  ========  ========
Figure                                          tt        slow      fast
==============================================  ========  ========  ========
pad, positive against vss_fe                    4.62 V    4.69 V    4.57 V
MB, positive against vss_fe                     3.74 V    3.72 V    3.79 V
M1, positive against vss_fe                     3.69 V    3.66 V    3.75 V
sinks, positive against vss_fe                  3.51 V    3.50 V    3.54 V
control lines, positive against vss_fe          3.74 V    3.71 V    3.79 V
MB and M1, negative against vdd_fe              2.84 V    2.93 V    2.79 V
series resistor peak current                    160 mA    139 mA    182 mA
vdd_fe rail, pad zaps                           1.75 V    1.93 V    1.59 V
vdd_ck rail, positive zap into vdd_ck           1.75 V    1.93 V    1.60 V
vdd_dig rail, positive zap into vdd_dig         1.75 V    1.93 V    1.60 V
tie, zaps into vdd_dig and vss_dig              1.36 V    1.27 V    1.49 V
sampler gates, worst case (positive vdd_ck)     1.99 V    2.27 V    1.75 V
rx_logic gates, worst case (positive vdd_dig)   2.83 V    2.91 V    2.78 V
gate_peak_v                                     3.74 V    3.72 V    3.79 V
tie current at 50 mV                            0.004 nA  3.6 nA    0.0001 nA
==============================================  ========  ========  ========

The zap into vss_ck only moves it 0.25, 0.34 and 0.16 V across the met3 strap, and the sampler gates see that
figure.

Cost in the front end
~~~~~~~~~~~~~~~~~~~~~

Frontend bench, extracted TIA, before and after the second stage:

=========  ==========  ==================  ==================  ====================
Corner     Temp        Bandwidth before    Bandwidth after     Noise before, after
=========  ==========  ==================  ==================  ====================
tt         -40 C       2.063 GHz           1.933 GHz
tt         85 C        1.799 GHz           1.691 GHz           0.947, 0.939 uA
slow       -40 C       1.651 GHz           1.555 GHz
slow       85 C        1.454 GHz           1.372 GHz           0.907, 0.897 uA
fast       -40 C       2.590 GHz           2.418 GHz
fast       85 C        2.254 GHz           2.110 GHz           0.980, 0.975 uA
=========  ==========  ==================  ==================  ====================

The transimpedance does not move (85.65 to 88.13 dBOhm at slow, 82.09 dBOhm at fast and 85 C). The input
noise falls by 0.005 to 0.010 uA, with the resistor's thermal noise inside these figures. We take the fall to
come from the narrower band, over which the TIA's own noise rises with frequency. The
LA eye at slow reads 0.976 UI at -40 C and 0.987 UI at 85 C (la_eye bench, extracted TIA).

Pad capacitance (channel bench, pad at 0.65 V) is 195.2, 219.5 and 168.6 fF at tt, slow and fast, against
199.1, 227.6 and 167.7 fF before. Fast stays 15.7 % under the budget.

ESD failures and attempts
~~~~~~~~~~~~~~~~~~~~~~~~~

- **The pad failed the ESD row with the kit's diode resistance.** With 1.11 ohm on each diode and the strap
  of the single-stage pad, a positive zap against vss_fe put 4.31 V across MB, 4.25 V across M1, 4.08 V across
  the sinks and 4.31 V across the control lines (ESD bench at slow, extracted TIA). The primaries clamp near
  their forward drop plus 1.5 V of series drop above the rail, and every device on core saw it. The series
  resistor with secondary diodes at core brings the worst gate to 3.72 V at slow.
- **The secondary stage pushed the pad capacitance out of its budget.** With the primaries at 8 fingers and a
  resistor of w=16, pad_ff read 227.0 fF at tt (channel bench). Seven fingers gave 208.1 fF with w=22 and
  220.1 fF with w=32 at tt (247.96 fF at slow). Six fingers give 195.2 fF at tt. Each finger removed raises the
  primaries' resistance by the same ratio, so gate_peak_v went from 3.65 V to 3.79 V at fast.
- **The series resistor carried more current than first sized for.** At w=16 the peak was 108 mA at slow
  (6.8 mA per um), and the fast corner's lower resistance raised it to 182 mA with the six-finger primaries.
  The resistor is now 32 um wide (5.7 mA per um). The kit gives no failure current for poly, so this width
  rests on our own margin and should be confirmed when the pad is drawn.
- **The ground tie's first cut relied on a diode without resistance.** Two pw2nd diodes of 25 um2 and 20 um of
  perimeter held the tie to 1.0 V at 1.33 A only because rs_int was 0. Scaled from the kit's figure they would
  hold 22.6 ohm. The tie now has 32 fingers a side (0.28 ohm), and the tie reads 1.24 to 1.49 V over the
  corners, which puts at most 2.91 V across rx_logic's inputs.
- **A resistor current saved before the loop read wrong.** A ``save`` of the resistor's current given once
  before the zap loop gave 1.76 mA in the positive zap against vss_fe, where the resistor's own voltage gives
  about 65 mA. The bench now saves it after every ``reset``, which reads 62 mA in the same case with the first
  pad of this stage (ESD bench at slow).
- **The tie's dc sweep failed and left a transient's plot in place.** ctlp has no path at dc in the unpowered
  bench, the sweep failed to converge, and the figure of 1135 nA came from the last transient. ctlp's integrator
  now has 1 Gohm to vss_fe, the sweep runs before the zaps, and the bench quits unless it holds 11 points. Run
  after the zaps it read 252 uA, which we did not trace further.

- **The bench's supply network fell behind the slice.** After the word buffers, the logic's 1.8 nF and the
  damped 3 pF between vss_ck and vss_dig went into rx_slice, the ESD bench still held 600 pF on the logic's
  rails, no capacitor between the grounds, and an rx_logic flip-flop's input as the gate that the words
  reach. It now holds the slice's network and the word buffer's first gate (nfet 0.42 um, pfet 0.84 um).
  gate_peak_v is unchanged (3.74, 3.81 and 3.79 V at tt, slow and fast, ``signoff sim`` of the ESD bench), and
  the gate across the domains peaks at 2.72, 2.84 and 2.62 V (positive zap into vdd_dig).

Protection of the bias and return pins
--------------------------------------

pd_bias, dummy_return and quiet_ground each carry ``spice/pin_esd.sp``, a diode_pw2nd_05v5 to vss_fe and a
diode_pd2nw_05v5 to vdd_fe with no second stage. A finger is 0.5 x 25 um, as in pad_esd, and every diode has
rs_int=0 in operation. The ESD bench passes ``well_ohm=1.11``, scaled by perimeter as in pad_esd.

============  =======  ==========================  =================================================
Pin           Fingers  Resistance at ESD currents  Sized by
============  =======  ==========================  =================================================
pd_bias       12       0.74 ohm                    the filter's gate capacitor, 3.81 V at slow
dummy_return  6        1.48 ohm                    a whole zap at the pad primaries' current density
quiet_ground  6        1.48 ohm                    a whole zap at the pad primaries' current density
============  =======  ==========================  =================================================

The filter's gate capacitor sits behind only 12 ohm of met1, so pd_bias must clamp as low as the TIA's inputs
do. The return pins hold no gate, and a zap into either reaches the dummy input only across its MIM. We kept
their diodes at the size of the pad's primaries, which carry the same 1.33 A. The kit gives no failure current
for these diodes, so we did not go below a size that the project already uses for a whole zap.

The diodes add this capacitance to each pin (scratch .ac deck of pin_esd at 1 MHz, schematic, each pin at
its operating voltage):

====================================  =======  =======  =======
Pin                                   tt       slow     fast
====================================  =======  =======  =======
quiet_ground, at 0 V                  172 fF   200 fF   142 fF
dummy_return, 0.2 V under vdd_fe      148 fF   169 fF   125 fF
pd_bias, 0.2 V under vdd_fe           296 fF   338 fF   251 fF
====================================  =======  =======  =======

This capacitance sits on the return side of pd_match, in parallel with the 1 nH bond wire to the land or the
package ground, so the dummy input still sees its MIMs. Against that bond wire it shifts the return by about
2.4 % at 2 GHz (omega^2 LC with 150 fF, by hand). On pd_bias it adds no peak to the node's impedance with the
pd_bias bond wire, the land's 1 nF and a 322 uA load: 17.6 ohm at 8 GHz at slow, 85 C, against 17.5 ohm at
20 GHz without it (scratch AC deck of pd_filter and pin_esd, schematic). Reverse leakage at slow, 85 C is
0.24 nA for six fingers and 0.48 nA for twelve.

ESD bench with the new dummy side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/esd.sp now carries pd_match on dummy_pad with each return on its own pin, pd_filter on pd_bias and
the three pin_esd instances. It zaps pd_bias, dummy_return and quiet_ground against vss_fe and vdd_fe,
positive and negative, after the twelve earlier cases. gate_peak_v now also holds the filter's gate capacitor
(hold against vss_fe), and every case prints the peak across either MIM of pd_match for reference. The
figures are printed inside the loop, and gate_peak_v only after all 24 cases have run.

ESD bench, the blocks as schematics and the TIA from its extracted layout:

=================================================  ========  ========  ========
Figure                                             tt        slow      fast
=================================================  ========  ========  ========
pad, MB, positive against vss_fe                   3.74 V    3.71 V    3.79 V
pd_bias, positive against vss_fe                   3.74 V    3.81 V    3.71 V
filter gate, positive pd_bias against vss_fe       3.74 V    3.81 V    3.71 V
filter gate, pd_bias against vdd_fe                1.94 V    1.92 V    1.97 V
dummy_return, positive against vss_fe              4.75 V    4.81 V    4.71 V
quiet_ground, positive against vss_fe              4.75 V    4.81 V    4.71 V
TIA inputs' devices, return pin zaps               1.90 V    2.03 V    1.80 V
pd_match MIM, worst across its plates              3.63 V    3.63 V    3.63 V
gate_peak_v                                        3.74 V    3.81 V    3.79 V
=================================================  ========  ========  ========

The dummy side's worst case is a positive zap into quiet_ground against vss_fe, which lifts dummy_pad across
the 0.5 pF MIM until its primary diode to vdd_fe conducts. A corner takes 16.3 to 16.9 s of CPU time, against
8.9 to 9.3 s for the twelve cases before (one ngspice thread, the machine shared).

- **A stale TIA layout left the bench without probes.** build/layout/tia.gds still held the dummy MIM that the
  TIA had lost, so the layout no longer matched the schematic, signoff gave the TIA's inner nets no schematic
  names and every probe of xtia.gatep failed (ESD bench at tt, before any change here). ``make layout`` rebuilt
  it, and the unchanged bench then read 3.74, 3.72 and 3.79 V at tt, slow and fast.
- **Pad-sized diodes let a pd_bias zap through to the filter's gate.** The gate capacitor follows pd_bias, whose
  positive zap against vss_fe clamps at the rail plus the diode's drop. Eight fingers put 4.31 V on the gate at
  slow and 4.21 V at fast, and ten fingers 4.01 V and 3.91 V (ESD bench). Twelve fingers give 3.81 V at slow.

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

The logic's rails and the lane's grounds
----------------------------------------

rx_logic has its own pins, vdd_dig and vss_dig, each behind its own bond wire in the lane, with 1.8 nF of
damped decoupling and a rail clamp on chip. The lane draws the logic's supply current there from a bench model
of the routed block (``benches/lib/logic_load.sp``): 39.3 pC a word for the clock floor at both edges of
clk_word and 72 pC a word for the data after each rising edge, from the routed block's 8.84 mW with the data
quiet and 25.04 mW in all at the typical Liberty. vss_dig meets vss_ck only through the diodes of ground_tie
and 3 pF of MIM, and the words and clocks leave the clock path's domain through word buffers on the logic's
rails. The figures below are from 40 ns pieces of the tt lane deck (code 13, extracted TIA, the other blocks
from the schematic), peak-to-peak after 16 ns.

- **Ringing from the logic's current source.** The first logic model drew its pulses as a behavioural source
  of ``ddt()`` of a shaped clock, and the lane's grounds moved 68 mV. The same deck with the logic's source
  removed moved them 38 mV, so the source was not the cause. The model now takes each pulse from the current of
  a shaping capacitor, which the integration controls, and reads the same (38.4 against 38.3 mV).
- **The words' edge current crossed between the domains.** With the deserialiser driving rxd, rxe, clk_div and
  clk_word straight into the logic's input loads on vss_dig, the charge of each edge returned through the bond
  wires of both domains, and vss_fe and vss_ck moved 23.6 mV against the bench's reference (vss_dig 121 mV).
  The same deck with those loads on vss_ck read 4.3 mV.
- **Attempts at the analog grounds' bounce** (ground_bounce, at most 5 mV):

  ==================================================================  ==========  ==========
  Deck                                                                vss_ck      vss_dig
  ==================================================================  ==========  ==========
  loads on vss_dig, 600 pF on the logic's rails                       23.6 mV     121 mV
  the same with 1.8 nF                                                22.0 mV     78 mV
  wire loads split between the two grounds, 1.8 nF                    12.4 mV     64 mV
  as above with two bond wires for each logic pin                     12.5 mV     58 mV
  20 pF of MIM between the grounds, 600 pF                            31.9 mV     153 mV
  word buffers on the logic's rails, 600 pF                           6.0 mV      110 mV
  word buffers, 1.8 nF                                                5.2 mV      58 mV
  word buffers, 1.8 nF, no ground tie                                 13.6 mV     93 mV
  word buffers, 1.8 nF, two bond wires for each logic pin             6.8 mV      60 mV
  word buffers, 1.8 nF, 3 pF between the grounds                      4.9 mV      56 mV
  word buffers, 1.8 nF, 10 pF between the grounds                     8.1 mV      57 mV
  word buffers, 1.8 nF, 3 pF behind 15 ohm (shipped)                  2.6 mV      55 mV
  word buffers, 1.8 nF, 6 pF behind 10 ohm                            2.7 mV      54 mV
  ==================================================================  ==========  ==========

  The buffers leave only their first gate across the domains, and a few picofarads between the grounds give
  that gate's edge current a local return. More capacitance there brings the logic's own ground bounce onto
  vss_ck.
- **The tie between the grounds rang.** Over the whole window of the lane at slow the bare 3 pF left
  vss_ck moving 6.2 mV (6.4 to 6.8 mV at tt and fast), most of it a ring near 2.5 to 2.75 GHz that repeats
  every word: the two domains' bond wires (about 0.75 nH between them) against the 3 pF and the tie diodes'
  1 pF. The capacitor now sits behind about 15 ohm of poly, near sqrt(0.75 nH / 4 pF), which halves the
  bounce in the tt piece.
- **The logic's own ground is not held to 5 mV.** vss_dig moves about 56 mV against the bench's reference,
  because the logic's 14 mA is drawn in pulses at 125 MHz through 1 nH. Its rails feed no analog circuit, so
  the ground_bounce and supply_ripple rows judge the analog grounds and rails, and the lane prints the logic's
  (ripple_dig_mv, ground_bounce_dig_mv).

Crossed corners
---------------

Each block's shortest bench was run once outside CI at four corners that the specification's ranges allow
beyond the three locked ones, with ``make crossed`` (``tools/crossed.py``, which adds the corners to a copy of
the project's configuration and runs ``signoff sim`` on the channel, frontend, la_eye, sampler, pi and deser
benches at each, the sampler without mismatch). All figures are from the schematic. No row was missed and no
run failed. The pi and deser columns were run again with the single-phase clocked flops. There the clock loads
lie within 2.4 fF of ck_i's (ss, -40 C, high R and C, where ck_ib reads 68.9 fF against 71.3 fF).

.. list-table::
   :header-rows: 1

   * - Corner
     - channel
     - frontend
     - la_eye
     - sampler (nominal)
     - pi
     - deser
   * - ss, 1.71 V, -40 C, high R and C
     - 2.00 dB, pad 224.7 fF
     - 85.7 dBOhm, 1.83 GHz, 0.735 uA
     - 0.970 UI, 280 mV
     - 0.06 mV raw, 0.06 mV trimmed (code 0), 189 ps
     - 64 codes, 0 backward, INL 19.8 ps, shortest pulse 486 ps, delay 324 ps
     - 0 errors, dff 132.0 ps, div2 168.2 ps
   * - ff, 1.71 V, 85 C, low R and C
     - 2.00 dB, pad 176.6 fF
     - 80.8 dBOhm, 2.32 GHz, 0.988 uA
     - 0.995 UI, 450 mV
     - 0.16 mV raw, 2.66 mV trimmed (code -1), 167 ps
     - 64 codes, 0 backward, INL 19.6 ps, shortest pulse 490 ps, delay 197 ps
     - 0 errors, dff 107.5 ps, div2 127.4 ps
   * - ss, 1.71 V, 85 C, low R and C
     - 2.00 dB, pad 192.1 fF
     - 82.9 dBOhm, 2.01 GHz, 0.997 uA
     - 0.996 UI, 454 mV
     - 0.16 mV raw, 2.03 mV trimmed (code -1), 207 ps
     - 64 codes, 0 backward, INL 16.5 ps, shortest pulse 490 ps, delay 272 ps
     - 0 errors, dff 144.2 ps, div2 170.9 ps
   * - ff, 1.89 V, -40 C, high R and C
     - 2.00 dB, pad 209.0 fF
     - 94.0 dBOhm, 2.17 GHz, 0.679 uA
     - 0.982 UI, 303 mV
     - 0.16 mV raw, 0.16 mV trimmed (code 0), 122 ps
     - 64 codes, 0 backward, INL 23.0 ps, shortest pulse 491 ps, delay 179 ps
     - 0 errors, dff 85.0 ps, div2 104.3 ps

- **The trim search ends one step off at two crossings.** At ff, 85 C and at ss with low R and C, the nominal
  sampler's search through the calibration switches ends at code -1 while its offset in operation is 0.16 mV,
  so the trimmed offset is 2.0 to 2.7 mV. The gates see the replica through the tie in calibration and the LA
  output through the series switch in operation, and the two differ by about one step there. The 12 mV limit
  is met with margin, so the case is recorded and not mended.
- **The clock buffer is slowest at ss, -40 C.** Its delay from the PI output reaches 329 ps there, against the
  150 ps budget (listed budget clkbuf_delay). The interpolator's rows hold.
- **The whole lane at ss, 1.71 V, -40 C, high R and C, 10 uApp** (``signoff sim build/crossed/crossed.toml lane
  --corner ss_cold --at ipp=10e-6`` after ``make crossed`` has written that configuration): the direct
  operating point failed, the temperature walk converged at each of its eight steps without stepping, and
  the transient started from it with no stepping. 0 errors in 272 bits, eye height 167.1 mV against the
  model's 167.3 mV, code 6 and trims 0 from the model's hand-off, lead offset 0.12 mV (schematic lane).
- **The 10 uApp lane at slow** (``signoff sim signoff/klarit.toml lane --corner slow --at ipp=10e-6``) gave 0
  errors in 272 bits with an eye height of 229.8 mV against the model's 227.2 mV, code 10 and trims 0, -1, -1
  and -1 from the model's hand-off, and a lead offset of 0.26 mV (schematic lane).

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
- **Five of the six points hold.** In the clean-clone run of 1df5167 the estimate read 15.08 and 17.44 uApp at
  tt, 13.42 and 15.55 at slow and 15.67 and 22.12 at fast (-40 and 85 C each), with 0.29 to 1.15 uA of
  interference, and 16.77 uApp at tt, 27 C.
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

Quiet limit and freeze in the lock detector
-------------------------------------------

The lock detector has two exits from lock besides a bad window. The no-signal check clears lock after
LOCK_QUAL's count of words without a transition, and it now runs during freeze as well. A freeze is held for
at most 512 words. After that lock is cleared, and it stays clear until freeze is released, so the sequencer
leaves TRACK for ACQUIRE and a freeze that is never released ends in FAIL_ACQUIRE. A write of 0 to LOCK_QUAL's
quiet count is taken as 32 and reads back as 32.

A scan burst 16 codes out holds freeze for 190 words in the training code's unit test, with a code that slews
one step a word behind a 3-word pipeline. Its waits and polls allow at most 230 words when both slews use all
of their polls, so the limit leaves more than twice the longest burst. A burst whose code does not reach its
target now sends the code back to the lock point and releases freeze before training returns its error.

- **A quiet count of 0 left TRACK without an exit.** With noise off, a dark input gives data without
  transitions, on which the votes are silent and the eye check passes, so only the no-signal check can clear
  lock. With the previous cdr.sv and regs.sv, quiet_zero (20 uApp, light off at 12 us, noise and jitter off)
  still held lock in TRACK 1500 words after the light went, and LOCK_QUAL read back 0 (logic bench in Icarus
  with the model, scratch run with the previous RTL). The write now sets 32. In the same case lock fell 35
  words after the light went and TRACK was left one word later, with the last transition one word after the
  light went (logic bench, ``build/wt_logic_bench/full``).
- **Lock was held for as long as freeze stayed set.** The freeze branch of the lock register came ahead of
  the no-signal check. With the previous RTL, freeze_dark (freeze set 100 words before the light goes) held
  lock in TRACK 1500 words after the light went, and freeze_limit (light on) held lock 2230 words into the
  freeze (scratch run with the previous RTL). Now freeze_dark drops lock 35 words after the light goes, lock
  stays low in ACQUIRE for the rest of a 2000-word freeze, and the slice is back in TRACK with lock 261 words
  after freeze is released. freeze_limit holds lock through the longest burst, drops it 513 words into the
  freeze and leaves TRACK one word later, and locks again 261 words after the release (logic bench,
  ``build/wt_logic_bench/full``).
- **vote_delay holds freeze past the limit.** The case holds the code under override and freeze for about
  660 words to time the votes, so lock now drops in it and the case runs with the model's lock assertion
  allowing a drop.
- **Normal scans keep lock.** The two eye-scan cases now also fail on any relock after the scan, and both
  passed with no relock and scanned widths of 28 and 26 codes (logic bench, ``build/wt_logic_bench/full``,
  241 checks, 0 failures, 5.5 CPU-minutes in 3.6 minutes with two jobs). The model bench at tt compared
  1,000,224 bits with 0 errors in each of its two runs, locked in 6.638 us, scanned 24 codes and masked no
  lock drop (model, schematic parameters, ``build/wt_logic_model``).

Logic power
-----------

The logic's power in TRACK comes from a gate-level run of the routed netlist of the clean-clone CI run of
885189c (``make logic-power``, Icarus on the kit's functional cell models, the bring-up at 20 uApp and +300 ppm
of the logic bench, 4000 words dumped), read into OpenSTA at the typical Liberty with the run's SPEF.

- **The vectorless figure is twice the TRACK figure.** The flow bench gives 25.04 mW and the simulated TRACK
  window 12.13 mW, with the clock tree at 5.03 mW in both. The gates make 12.4 mW of the 12.9 mW difference
  (14.12 against 1.74 mW), because the propagation carries random rxd and rxe through the ones counts' adder
  trees and the PRBS checker as independent inputs. It also counts 699 of 909 flops quiet where the run has
  596, and not the same ones (the CDR's vote totals, mean and loop filter run in TRACK, the PRBS error count
  does not). The datasheet now gives both figures. The lane's logic current is still taken from the vectorless
  figure, so the current it draws on the logic's rails is about twice the simulated one.
- **The simulated figure has no glitches.** The kit's functional models give gates no delay, so a gate switches
  at most once an edge. With the simulated flop outputs and ports kept and every gate pin left to OpenSTA's
  propagation the block reads 18.41 mW (gates 7.90 mW). The datasheet quotes 12.1 to 18.4 mW as the range.
  A timed run with the kit's SDF would close the range, and was not made.
- **A zero-delay netlist can race its own clock tree.** Flops behind more clock buffers than their drivers
  would take new data in a zero-delay run. The functional models put their unit delay on the flops only, so
  the run sets it to 0.1 ns and the tree's buffers stay at zero. The RTL runs beside the netlist on the same
  inputs, and the two agreed at every clk_div edge of the run (5138 words).
- **$dumpoff would count as activity.** OpenSTA's VCD reader reads every value after $dumpvars, and the x that
  $dumpoff writes on every net counts as half a transition. The dump therefore starts at the window and the run
  ends with it, and a flag outside the block time-stamps the end.

Area
----

We take the slice's area by block with ``tools/area.py`` (``make area``). The TIA's figure is its drawn cell,
the protection, filters, decoupling and clamps are the sum of their devices' drawn areas, and the blocks that
are not drawn are their device area times the TIA's ratio of cell to device area, 3.66 with MIM plates left
out. On the netlists of 05fdfe8 the slice comes to 0.521 mm2.

- **The decoupling is most of the slice.** The three decap arrays (600 pF on vdd_fe and on vdd_ck, 1.8 nF on
  vdd_dig) take 433,002 um2 of the 521,270 um2, 83 %, and the 1.8 nF beside the logic alone 259,750 um2. They
  are thin-oxide gates of 10 x 4 um at about 7.9 fF/um2 of gate. No change was made here. A MIM stacked over the
  gates would add capacitance in the same area once the arrays are drawn.
- **The TIA's ratio overstates the blocks built like logic.** The estimate gives the deserialiser 1,932 um2,
  47 um2 for each of its 41 flops with their clock buffers and load-balancing dummies, against 20 um2 for the
  kit's sky130_fd_sc_hd__dfxtp_1. The TIA is a matched cell with a guard ring and dummy devices, so its ratio
  of 3.66 is taken as an upper figure for the deserialiser and the word buffers, and the datasheet says so.
- **The plots named a folder of the machine.** The titles of the lane eye, front end, LA eye, channel and
  training plots printed the run folder or its path (for example ``build/signoff/klarit/spec/lane/tt``), which
  names no design state. Each plot now names the run by its commit, ``git rev-parse --short HEAD`` of the tree
  or ``--commit``. The bathtub keeps its ``--run`` text beside the commit.

Flow run time
-------------

Router start
~~~~~~~~~~~~

The detailed router starts rx_logic from 3,633 violations and needs five optimisation iterations to reach zero,
then routes again after the antenna repair. We read the clean-clone CI run of 885189c and repeated it with
``flow/run.sh`` on the same netlist (NUM_CORES 4, OR_SEED 7), which gave the same counts, slacks and power. The
block has 6,391 cells after synthesis, 909 of them flops (875 on clk_word), on a 388 by 386 um core at 40 %
utilisation, placed at a target density of 0.60.

Where the violations come from:

- **Not from a lack of tracks.** Global routing ends with no overflow. met1 and met2 use 39 % of their derated
  capacity, met3 5.8 %, met4 7.3 % and met5 none, with the platform's layer adjustment of 0.20 on met1 to met5.
  Signals may use met1 to met5 and the clock met3 to met5, and li1 is left to the cells' pins.
- **Iteration 0 is met1.** Of its 3,633 markers, 3,091 are on met1 (2,044 shorts and 677 spacing), 486 on met2
  and 24 on met3 and met4.
- **Pin access between abutting small cells.** The router writes its markers from iteration 1 on, so we ran it
  alone on the base run's global route up to there (1,870 markers) and placed every marker on the cell under it.
  86 % lie over small combinational cells, which hold 42 % of the cell area, 5 % over flops (34 % of the area)
  and 2 % over clock buffers. Per cell, a222oi_1 carries 11.8 markers (154 on 13 cells), a22oi_1 1.4, nand3_1
  0.7, nor2_1 and inv_1 0.24 and dfrtp_1 0.08. 62 % of the met1 markers lie within 1.5 sites of a cell edge, and
  39 % of neighbouring cells in a row abut. Every pin of the kit's cells is on li1 and reaches met1 through an
  mcon, so the pins of two abutting cells compete for the same few met1 tracks.
- **Not the local density.** Counted in 39 um bins, the markers stay at 23 to 28 a bin for cell utilisation
  from 30 % to 65 %, and the seven bins above 65 % hold 14 each.
- **Little from the power straps or the clock.** 3 % of the markers involve VDD or VSS, and 16 % lie within
  1.5 um of a met4 strap's centre, where 11 % would by area. 5 % involve one of the 108 clock nets.
- **Pin access is a third of the CPU time.** It is computed three times (global route, detailed route, and again
  after the antenna diodes) at 3.9 to 4.7 CPU-minutes each, 12.9 of the run's 35.1 CPU-minutes, while the
  router's iterations take 15.4. 10 of the 24,440 cell pins have no access point.
- **Two antenna violations cost a second routing pass.** After detailed routing two nets still break the
  antenna rule, so the flow inserts two diodes and routes again. The second pin access and its iterations
  take 6.2 CPU-minutes. Every run below made this second pass.

The kit's example designs on sky130hd of a few thousand cells keep the platform's PDN (met1 rails, met4 and
met5 straps), tap cells every 14 um, routing layers (met1 to met5, the clock from met3) and router settings.
In the floorplan, placement and routing they differ from rx_logic only in utilisation, placement density and
layer adjustment:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Design
     - CORE_UTILIZATION
     - Placement density
     - Layer adjustment
   * - gcd
     - 40
     - 0.60 (platform)
     - 0.20 (platform)
   * - ibex
     - 45
     - PLACE_DENSITY_LB_ADDON 0.20
     - 0.25
   * - jpeg
     - 50
     - PLACE_DENSITY_LB_ADDON 0.15
     - 0.22
   * - riscv32i
     - 45
     - PLACE_DENSITY_LB_ADDON 0.20
     - 0.20 (platform)
   * - aes
     - 20
     - 0.65
     - 0.20 or 0.40 (versions differ)

All set TNS_END_PERCENT to 100 where they set it, as rx_logic does. We ran the flow with ibex's placement and
routing settings, and with one free site on each side of every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
CELL_PAD_IN_SITES_DETAIL_PLACEMENT at 1), which no sky130hd example sets. Both used a run-time copy of
``flow/config.mk`` named by FLOW_CONFIG, one run at a time. CPU time is user and system from
``/usr/bin/time -v`` around ``flow/run.sh`` (from the times that it writes for the CI run), the router's from
its own log, and slack and violations are the run's own figures.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 11 11 11 10

   * - Run
     - Start
     - Iterations
     - Router CPU
     - Flow CPU
     - Setup
     - Hold
     - Wire
   * - CI, clean clone of 885189c
     - 3,633
     - 5 + 3
     - 23.9 min
     - 36.4 min
     - 0.0866 ns
     - 0.1060 ns
     - 193 mm
   * - Same netlist, repeated
     - 3,633
     - 5 + 3
     - 24.9 min
     - 35.1 min
     - 0.0866 ns
     - 0.1060 ns
     - 193 mm
   * - LB_ADDON 0.20, adjustment 0.25
     - 3,070
     - 5 + 3
     - 25.5 min
     - 36.6 min
     - 0.1750 ns
     - 0.1132 ns
     - 190 mm
   * - One site of padding
     - 2,376
     - 5 + 3
     - 15.3 min
     - 22.9 min
     - 0.1856 ns
     - 0.1105 ns
     - 210 mm

Start is the violations after iteration 0, iterations are those of the first and the second routing pass, and
router CPU is the detailed-route step with both passes. Every run ended with 0 violations and 0 antenna
violations.

- **The kit's settings start lower and end no sooner.** A density of 0.57 (0.45 lower bound plus the 0.20
  add-on) and an adjustment of 0.25 cut the start by 15 %, but the router still took five iterations and one
  more guide pass, and the run took 1.6 CPU-minutes more.
- **Padding removes a third of the CPU time.** With a site between cells the start fell by 35 % (met1 shorts
  from 2,044 to 1,173), the iterations from 15.4 to 10.5 CPU-minutes and pin access from 12.9 to 6.5, because
  cells no longer share their neighbours' access tracks. The flow took 22.9 CPU-minutes against 35.1. The cost
  is 8.4 % more wire, 1.4 % more cell area after repair (71,559 against 70,543 um2) and 0.88 mW more at tt
  (25.92 against 25.04 mW, vectorless estimate of the routed block).
- **Slack moved with the placement.** Setup slack rose from 0.087 to 0.186 ns with padding and to 0.175 ns
  with the kit's settings. A new placement moves it by about 0.1 ns either way, so neither gain can be counted on.

``flow/config.mk`` now sets CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT to 1 and
keeps the density and layer adjustment as they were. The two-diode second pass (6.2
CPU-minutes in the base run) would go if the global route's antenna repair left a margin, which the flow has no
setting for. Padding together with the kit's density, a222oi_1 as a don't-use cell and a larger adjustment on
met1 alone were not run.

CI's time
~~~~~~~~~

The clean-clone ``make test`` of 1df5167, with nothing else on the machine, took 169.6 CPU-minutes and 24.7
minutes on 8 cores, against 180 CPU-minutes and about 30 minutes, with the sensitivity on the lane at ten points
(six .ac runs of about 1.5 CPU-seconds each before every lane transient), the logic bench's three new cases and
the front-end deck's supply sweep added. The flow with padding took its routed block to 0 violations, 0.231 ns
of setup slack and 0.120 ns of hold slack, and the vectorless power of the routed block rose from 25.04 to
25.95 mW with the padding and the lock detector's new counters. The lane's logic current model keeps the
figures of the routed block of 497d81d (8.84 mW of clock floor and 16.2 mW of data), and the ground_bounce row's
4.995 mV at fast leaves 5 uV of margin, so a new figure there would need the ground bounce looked at first.
ci_time left the pending list.

- **The machine's speed moves the figure by 17 %.** Two clean-clone runs of 3fec643, which adds the TX's DAC
  bench (about 0.2 CPU-minutes over six points) and the VCSEL model, took 199.6 CPU-minutes in 28 minutes and
  170.0 CPU-minutes in 25.4 minutes, each with nothing else on the machine and the same figures. In the first,
  the supply bench, which no change touched, took 18.1 minutes of run time against 15.2 in the second and 15.7
  in the run of 885189c, and the lane 112.8 against 93.1 in the second, so every bench ran slower together. The budget holds with about 6 % to
  spare on a run at the machine's usual speed, which is less than that spread.
- **A run at half the machine's speed.** The clean-clone run of 8273b98, whose tree differs from 06bffba's in
  documents alone, took 323.7 CPU-minutes and 47.7 minutes on 8 cores with nothing else on the machine (an
  idle 2.0 GHz Xeon with 18 s of steal time since boot), against 174.0 and 25.2 for 06bffba, with rc 0. The
  flow made the same routed block (0 violations, 0.231 ns setup and 0.120 ns hold slack, 25.95 mW) in 47.6
  CPU-minutes against 22.9 (2.1 times); the supply bench's six points took 26.1 minutes of run time against
  15.2 and 15.7 (1.7 times), and the lane's ten points 168.6 against 93.1 in the faster run of 3fec643 (1.8
  times), each from its run folder's command file to its last written file. Every bench ran slower together,
  so the machine and not the tree set that figure, and the budget cannot be judged on such a run.

VCSEL bench model
-----------------

The VCSEL is a bench model in ``benches/lib/vcsel.sp`` (subcircuit ``vcsel anode cathode light``). The junction
is a diode near 1.5 V with 60 ohm in series, 0.15 pF across it and 0.2 pF across the device at its pad, and
the chip's cathode pad reaches the die through 0.5 nH. The light node reads 1 V per mW and is driven by an
ideal source. The current through the junction feeds the single-mode rate equations with gain compression.
We write both equations as node current balances, with carriers and photons counted as the currents that
empty them (1 V per mA), so each capacitor is a lifetime over 1 kohm. The photon lifetime is 5 ps and the
carrier lifetime 2 ns. The gain slope follows from 3 GHz/sqrt(mA), and the compression from the 0.5 ns
K-factor less the photon lifetime. The threshold and slope efficiency follow the die temperature through
``temper``, and there is no self-heating. The drop across the whole device is 2.35 to 2.36 V at 14 mA from
-40 to 85 C.

The vcsel bench sweeps the light against current to 12 mA, fits a second-order response to the light over
the junction current at 3 and 8 mA, and steps the current from 3 to 10 mA. Its post script fails a run
whose VCSEL current passes 16 mA, or whose threshold, slope, relaxation frequency, K-factor, OMA or extinction
ratio is more than 10 % from the plan's figure at the run's temperature. The figures below are the model's
at commit d9a05ca (``signoff sim signoff/klarit.toml vcsel``). Process corners don't move the model, so slow
equals tt at 85 C and fast equals tt at -40 C.

======================  ==============  ==============  ==============  ==================
Figure                  tt, 27 C        slow, 85 C      fast, -40 C     Plan (25/85/-40 C)
======================  ==============  ==============  ==============  ==================
Threshold               0.703 mA        0.944 mA        0.908 mA        0.70/0.94/0.91 mA
Slope efficiency        0.495 W/A       0.379 W/A       0.558 W/A       0.50/0.38/0.56 W/A
fr at 3 mA              4.48 GHz        4.24 GHz        4.28 GHz        4.55/4.30/4.34 GHz
Damping at 3 mA         10.5 /ns        9.47 /ns        9.63 /ns
Damping ratio at 3 mA   0.187           0.178           0.179           0.17 at 85 C
K-factor                0.498 ns        0.498 ns        0.498 ns        0.5 ns
OMA, 3 and 7 mA         3.47 mW         2.65 mW         3.91 mW         3.5/2.7 mW
Extinction ratio        6.07 dB         6.44 dB         6.38 dB         6.1/6.4 dB
Overshoot, 3 to 10 mA   47 %            50 %            50 %
======================  ==============  ==============  ==============  ==================

The damping ratio sits above the plan's 0.17 because the carrier lifetime adds 0.5 /ns to the damping rate,
while the plan counts the K-factor alone. The relaxation frequency reads 1.5 % under 3 GHz/sqrt(mA) at 3 mA,
because gain compression lowers it as the photon number grows.

- **Negative photons in a DC sweep.** With stimulated emission written as G S, a DC sweep from zero current
  stayed dark above threshold (about -2e-11 mW at 3 mA, 25 C, scratch deck), because the equations have a second
  DC solution with a small negative photon number once the gain exceeds the loss. Stimulated emission now
  takes the positive part of S, which leaves the lasing solution alone. The same sweep then reads 1.145 mW
  at 3 mA and tracks the light up to 16 mA and back down at -40, 27 and 85 C.
- **Photons as a logarithm.** Holding ln S on the photon node removes negative photons, but Newton steps from
  a node at 0 went to -2.5e10 V at zero current, where the spontaneous term has almost no slope, and ngspice
  reported that point as converged (scratch deck, 25 C). It was not kept.
- **Photons as a diode's stored charge.** A diode with a 5 ps transit time holds the photons, but the current
  through its sense source includes the charging current, so the gain term cancelled the photon storage. The
  light followed the current with one pole near 21 GHz and no relaxation oscillation (scratch deck, 25 C). The
  diode's gmin also held the negative solution at -5e4 V. The photon node is now a plain capacitor and
  resistor.
- **Parameters inside a B-source expression.** ``{gap/1m}`` in a B-source became ``(gap) / 1e-3`` after a
  division, so the threshold read 0.43 mA instead of 0.70 mA (scratch deck, 25 C). The parameters are now
  defined in the units that the expressions use. numparam has no ``pi`` either, so 2 pi is written out.
- **Fit in SI units.** The least-squares fit of 1/H against w^2 and w returned a negative w^2 coefficient near
  1e-46, because the columns differed by 22 decades. The fit now works in rad/ns.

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

- **The compliance sweep through the VCSEL model gave up its operating points at -40 C.** With the
  rate-equation model in place of the stand-in, the sum sweep's operating points failed dynamic gmin, true gmin
  and source stepping at -40 C at every corner, and ngspice took the end of a short transient instead (304
  failed steppings at fast, -40 C, 90 at tt, 3 at slow; ``tx_dac`` bench with the VCSEL model, scratch runs),
  and the runs at fast, -40 C passed 6 CPU-minutes. Holding the cathode at 1 V in place of the VCSEL converged
  in 5.3 CPU-seconds, node sets on the model's carrier, photon and junction nodes did not help, and neither did
  starting the sum at 3 mA. The bench as shipped steps the two DACs at 0.7 V alone, and its post script
  (``tools/op_check.py``) fails a run in which any operating point fell back to the transient op. The row
  tx_compliance stays pending until the model converges in series with the DACs.

