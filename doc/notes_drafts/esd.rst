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
