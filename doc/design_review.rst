Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and reported each fault with its failing case.
The plan carries every fix below. A second reading of the plan and the specification added P1. The
state column says what has been run so far.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - At ff, 1.32 V and 85 C with en low and clk running, 19 reset flops on a free clock take about
       3.9 uA, and the power-down total reaches 11 uA.
     - high
     - Only the two synchroniser flops see the free clock. Every other flop is clocked through an
       sg13g2_lgcp_1 that the synchronised en opens.
     - The sleep bench with the routed netlist, once with clk running and once with clk held, the
       two currents within 0.5 uA.
     - open, needs the routed netlist
   * - R2
     - A supply ramp with en high leaves the flops at their power-up values, and ready can come up
       high with code 000000.
     - high
     - The reset is asserted by en low or bias_ok low and released through the synchroniser.
       Unused sequencer states return to idle.
     - Icarus case with every flop randomised at time zero. Whole-circuit ramp bench at ss_cold.
     - see below
   * - R3
     - An en pulse of 60 ns between two clk edges restarts the bias but not the search, and the
       code can end 14 LSB off.
     - high
     - en low asserts the reset asynchronously. Only its release is synchronised.
     - Icarus cases with en low for 20, 60 and 150 ns in mid-search.
     - see below
   * - R4
     - At ss_cold the TIA can latch with its inputs above the PMOS pair's range, held there by
       its own feedback, after floating nodes in power-down or a DAC that wakes early.
     - high
     - The TIA inputs and outputs are pulled to vss in power-down. The DAC and the TIA's
       common-mode return pair share one enable.
     - Wake run at ss_cold starting with the TIA nodes at vdd.
     - see below
   * - R5
     - A sign comparator makes the search truncate, so the residual reaches a whole DAC step of
       up to 6 mV at ss_hot.
     - medium
     - One more DAC unit is steered to the positive input for good, which centres the truncation.
     - Icarus sweep of the channel model's offset over two steps in 0.1 mV increments, for steps
       of 5 and 6 mV, residual within half a step.
     - see below
   * - R6
     - With the tone on from time zero, the chain needs a 10 ps step for the whole run and takes
       10 to 25 CPU minutes at each corner.
     - medium
     - The tone starts with the LO at 2.0 us and the run ends at 2.3 us. The fine step bound holds
       only from 2.0 us.
     - The chain deck prints ngspice's analysis time and point count.
     - see below
   * - R7
     - The mixer's rf nodes start near 0 V and charge to V_ICM through weakly-on parked switches
       with a time constant near 1 us, and any switch mismatch turns that into a drifting offset.
     - medium
     - The rf nodes are held at V_ICM through rppd from V_OCM inside the LNA.
     - The wake bench prints the rf nodes' common mode at the first decision.
     - see below
   * - P1
     - A supply ramp with en high can leave the TIA latched at the rail, because its pull-downs
       act only while en is low. The logic still raises ready.
     - high
     - The TIA's enable is the bias's bias_ok, so its pull-downs stay on and its output stage off
       until the bias is up.
     - The ramp bench at ss_cold checks the offset, the ready time and both output common modes.
     - see below
