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
