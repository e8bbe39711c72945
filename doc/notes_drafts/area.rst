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
