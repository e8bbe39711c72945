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
