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

We would set CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT to 1 in
``flow/config.mk`` and keep the density and layer adjustment as they are. The two-diode second pass (6.2
CPU-minutes in the base run) would go if the global route's antenna repair left a margin, which the flow has no
setting for. Padding together with the kit's density, a222oi_1 as a don't-use cell and a larger adjustment on
met1 alone were not run.
