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
- **Pad capacitance moves with the corner.** pad_esd is 200 fF at tt (channel bench, ``pad_ff``), 229 fF at
  slow and 172 fF at fast, outside 200 fF +-10 %. The MIM moves +-11.5 % and the junctions +-21 %, in the same
  direction, and no kit capacitor is steadier. The spread is kept and recorded.
