Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and reported each fault with its failing case.
The plan carries every fix below, with the changes that the design made to it listed after the
table. A second reading of the plan and the specification added P1. The state column says what
has been run. Figures marked CI come from `make test` on the circuit of commit 061dc5d, and the
review runs are `make review-runs`, two whole-circuit wake runs at ss_cold on the same circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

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
     - Open. The logic has not been through the flow, so there is no routed netlist. The sleep
       bench with d_cosim gives 2.66 uA at ff_cold and 85 C (CI), which leaves the logic's own current out.
   * - R2
     - A supply ramp with en high leaves the flops at their power-up values, and ready can come up
       high with code 000000.
     - high
     - The reset is asserted by en low or bias_ok low and released through the synchroniser.
       Unused sequencer states return to idle.
     - The Icarus case power_up, with every flop and both gate latches randomised at time zero.
       The ramp bench at ss_cold.
     - power_up passes all its checks. The ramp bench meets its rows in CI: ready 1.00 us after the end of the ramp, residual 0.010 mV.
   * - R3
     - An en pulse of 60 ns between two clk edges restarts the bias but not the search, and the
       code can end 14 LSB off.
     - high
     - en low asserts the reset asynchronously. Only its release is synchronised.
     - The Icarus case en_pulse, with en low for 20, 60 and 150 ns in each decision cycle. A wake
       run with a 60 ns pulse at 0.82 us.
     - en_pulse passes all its checks. In the review run at ss_cold the search restarts after the pulse,
       ready comes 1.22 us after it and the residual is 0.010 mV.
   * - R4
     - At ss_cold the TIA can latch with its inputs above the PMOS pair's range, held there by
       its own feedback, after floating nodes in power-down or a DAC that wakes early.
     - high
     - The TIA inputs and outputs are pulled to vss in power-down. The DAC and the TIA's
       common-mode return pair share one enable, so the DAC cannot wake first. Two helper devices
       on the input pair's tail lift the first-stage outputs when the inputs leave the pair's
       range, which removes the latched state.
     - A wake run at ss_cold with every TIA node starting at vdd.
     - In the review run the outputs settle at 0.335 V common mode and the residual is 0.010 mV.
       The early-DAC case cannot arise with one enable and was not run.
   * - R5
     - A sign comparator makes the search truncate, so the residual reaches a whole DAC step of
       up to 6 mV at ss_hot.
     - medium
     - The plan's fixed unit, on for good, does not centre the truncation, because it also shifts
       the compared levels. The fixed unit is dumped to vss during the search and joins the
       positive TIA input once ready is high.
     - The Icarus case residual sweeps the channel's offset over two steps in 0.1 mV increments,
       for steps of 5 and 6 mV.
     - With the plan's unit the case failed 212 checks, worst -4.90 and -5.90 mV. With the fix it
       passes, worst 2.50 and 3.00 mV, half a step each.
   * - R6
     - With the tone on from time zero, the chain needs a 10 ps step for the whole run and takes
       10 to 25 CPU minutes at each corner.
     - medium
     - The tone starts with the LO at 2.0 us and the run ends at 2.3 us. The LO edges hold the
       step near 2 ps from then on, and the chain deck alone runs at reltol 1e-3.
     - The chain deck prints ngspice's analysis time and point count.
     - In CI the chain took 877 s of analysis time at tt for 158,662 points, and 799 to 913 s at the other corners. This is above the plan's 10 minutes, and it is what the 300 ns with the LO
       running costs. The wake runs take 16 to 18 s.
   * - R7
     - The mixer's rf nodes start near 0 V and charge to V_ICM through weakly-on parked switches
       with a time constant near 1 us, and any switch mismatch turns that into a drifting offset.
     - medium
     - The rf nodes are held at V_ICM through rppd from vocm inside the LNA.
     - The wake bench prints the rf nodes' common mode at the first decision.
     - At the first decision the rf nodes sit at 0.300 to 0.399 V, within 0.037 V of the TIA output common mode at each corner (CI). The drift between the first and the last decision has not been measured.
   * - P1
     - A supply ramp with en high can leave the TIA latched at the rail, because its pull-downs
       act only while en is low. The logic still raises ready.
     - high
     - The TIA's enable is the bias's bias_ok, so its pull-downs stay on and its output stage off
       until the bias is up. The helper devices of R4 remove the latched state.
     - The ramp bench at ss_cold, with rows on the offset, the ready time and both output common
       modes.
     - Met in CI: both output common modes at 0.335 V after the ramp at ss_cold.

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Item
     - Plan
     - Design, and why
   * - LNA input
     - C_gs near 370 fF and Lg + Ls near 2.5 nH.
     - C_gs near 280 fF with Lg 2.55 nH and Ls 0.9 nH. At 370 fF the 6.5 mA budget gave only
       27 mS of G_m.
   * - vocm
     - A 0.35 V reference.
     - 0.29 of vdd from an rppd divider, 0.31 V at 1.08 V and 0.38 V at 1.32 V. It tracks the
       headroom of the TIA's PMOS input pair, which follows vdd.
   * - DAC fixed unit
     - Steered to one input for good.
     - Joined with ready, as in R5.
   * - TIA loop probes
     - Not named.
     - Two zero-volt probes at the TIA outputs break the loops for the stability bench. They are
       shorted for LVS.
   * - Chain run time
     - At most 10 CPU minutes.
     - 799 to 913 s of analysis time, as in R6.
