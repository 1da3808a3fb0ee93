Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and reported each fault with its failing case.
The plan carries every fix below, with the changes that the design made to it listed after the
table. A second reading of the plan and the specification added P1. Runs of the first cut at the
crossings of the specification's ranges and a reading of its netlists found R8 to R13, and a reviewer who had no part in the fix
for R8 and R9 found R14 and R15 in it. A reviewer who had no part in the change of the trim logic's
clock gates for R1 and R13 worked it through in Icarus and found R16 to R19. The state column says what has been run. Figures marked CI
come from the CI run that the README names, and the review runs are `make review-runs`, two
whole-circuit wake runs at ss_cold on the circuit of commit 061dc5d.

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
     - Every flop is clocked through an sg13g2_lgcp_1 that the synchronised en opens. With only
       the synchroniser's two flops on the free clock, the routed logic still added 1.04 uA, so a
       further gate, opened by en and bias_ok, now clocks the synchroniser and the main gate.
     - The sleep bench with the routed netlist, once with clk running and once with clk held, the
       two currents within 0.5 uA (row sleep_clock_current).
     - Met in CI: 3.86 uA at ff_cold and 85 C with clk running, of which the clock adds 0.31 uA.
       Before the synchroniser's gate the clock added 1.04 uA, as R16 to R19 describe.
   * - R2
     - A supply ramp with en high leaves the flops at their power-up values, and ready can come up
       high with code 000000.
     - high
     - The reset is asserted by en low or bias_ok low and released through the synchroniser.
       Unused sequencer states return to idle.
     - The Icarus case power_up, with every flop and both gate latches randomised at time zero.
       The ramp bench at ss_cold.
     - power_up passes all its checks. The ramp bench meets its rows in CI: ready 1.00 us after the end of the ramp, residual 4.10 mV.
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
     - With the schematic cells the chain took 877 s of analysis time at tt for 158,662 points in the CI run of commit 061dc5d, and with the drawn cells it takes longer, as the departures below list. This is above the plan's 10 minutes, and it is what the 300 ns with the LO
       running costs. The wake runs take 16 to 18 s.
   * - R7
     - The mixer's rf nodes start near 0 V and charge to V_ICM through weakly-on parked switches
       with a time constant near 1 us, and any switch mismatch turns that into a drifting offset.
     - medium
     - The rf nodes are held at V_ICM through rppd from vocm inside the LNA.
     - The wake bench prints the rf nodes' common mode at the first decision.
     - At the first decision the rf nodes sit at 0.300 to 0.399 V, within 0.037 V of the TIA output common mode at each corner, in the CI run of commit 061dc5d. The drift between the first and the last decision has not been measured.
   * - P1
     - A supply ramp with en high can leave the TIA latched at the rail, because its pull-downs
       act only while en is low. The logic still raises ready.
     - high
     - The TIA's enable is the bias's bias_ok, so its pull-downs stay on and its output stage off
       until the bias is up. The helper devices of R4 remove the latched state.
     - The ramp bench at ss_cold, with rows on the offset, the ready time and both output common
       modes.
     - Met in CI: both output common modes at 0.328 V after the ramp at ss_cold.
   * - R8
     - At ff, 1.08 V and 85 C the residual after trim reached 97 mV over 16 mismatch samples. The
       comparator's threshold sat up to 58 mV from zero, because at the TIA's low output common
       mode its preamplifier pair left saturation and lost its gain.
     - high
     - A PMOS-input StrongARM latch whose inputs work near 0.3 V, behind a preamplifier whose
       10 kohm loads hold its outputs there, below its gates. The input pair is 64 um by 0.5 um in
       weak inversion.
     - The row offset_residual_mc_fast_hot, 16 samples of the wake bench at ff, 1.08 V and 85 C.
       The drawn comparator's row comparator_offset at five corners and 16 samples each.
     - Met in CI: residual 0.07 to 4.07 mV over the 16 samples at ff, 1.08 V and 85 C. The drawn comparator's worst offset is 4.45 mV (ss_cold) against 6 mV.
   * - R9
     - The TIA outputs settled at 0.278 V at ff, 1.08 V and 85 C, and at 0.249 to 0.307 V with
       mismatch, below the project's 0.3 V row.
     - high
     - vocm comes from a 3.1 kohm divider at 0.3 of vdd, stiff against the LNA's rf hold resistors.
       The common-mode amplifier is three times wider, and the first-stage loads and their mirrors
       are 8 um by 1 um and 3.2 um by 1 um.
     - The ramp rows at ss_cold and the row ramp_output_cm_fast_hot at ff, 1.08 V and 85 C.
     - Met in CI: 0.328 V after the ramp at ss_cold and 0.321 V at ff, 1.08 V and 85 C, against a vocm of 0.318 V at ss_cold.
   * - R10
     - At ss_hot the trim left up to 11.0 mV, more than it found, because the comparator's
       offset exceeded the TIA's.
     - medium
     - As R8. The comparator's offset on the schematic is below 1.8 mV at every corner and sample.
     - The rows offset_residual_mc_corners and ready_time_mc_corners, 16 samples of the wake bench
       at ss_hot, ss_cold and ff_cold.
     - Met in CI: residual at most 5.42 mV at ss_hot, 5.63 mV at ss_cold and 3.44 mV at ff_cold, ready at 1.29 us.
   * - R11
     - Two zero-volt loop probes inside the TIA cell, which LVS refuses.
     - high, for the layout
     - The feedback network's far ends, the feedback resistors and capacitors and the common-mode
       sense, are the pins fbp and fbn. The channel joins them to the outputs, and the stability
       bench breaks the loop there.
     - LVS of the drawn TIA. The stability bench and the TIA's row tia_loop_margin through the pins.
     - Met in CI: the drawn TIA matches its schematic, and its loop margin is 65.7 to 70.2 degrees.
   * - R12
     - The comparator's block bench fed an ideal 10 uA, held its inputs at 0.35 V and judged one
       1 mV decision of each sign, so it missed R8.
     - medium
     - The offset bench biases the comparator from the receiver's bias cell, strobes it as the
       logic does and finds its threshold by a binary search at 0.25 and 0.45 V input common mode.
     - The drawn comparator's row comparator_offset.
     - Met in CI on the drawn comparator at five corners, 16 samples each.
   * - R13
     - The calibration clock keeps running in the logic after ready, and its edges fall in the
       baseband.
     - low
     - The main gate and the synchroniser's gate close once ready is high in the final step, so
       no flop and no gate inside the logic sees a clock edge while the radio receives.
     - The Icarus case after_ready counts the edges of both gates and the strobe, and the code
       changes, for 100 to 300 cycles after each of 24 searches.
     - after_ready passes all its 6,438 checks with no edge after ready. The routed logic runs in
       the sleep bench only, not in the chain.
   * - R14
     - With a 0.5 um by 0.5 um latch tail the drawn comparator took 19 to 22 ns to decide 1 mV at
       ff, 1.08 V and 85 C, longer than the 20 ns strobe of the first offset bench, which then read
       undecided outputs.
     - medium
     - The latch tail is 1 um by 0.3 um. The offset bench strobes for 50 ns as the logic does, and
       its first strobe comes at 300 ns, once the bias has settled.
     - The offset bench prints decision_ns, the time to decide 1 mV beyond the threshold.
     - Met in CI: 5.5 to 12.7 ns over the corners and samples.
   * - R15
     - After ready the comparators' preamplifiers are off, but the bias still sank their 10 uA
       reference through the power-down switch, 15 to 31 uA for both at ff, 1.08 V and 85 C.
     - low
     - A series switch opens the reference leg while the comparator is disabled.
     - The wake bench prints the supply current while the comparators are enabled (1.0 to 1.2 us)
       and after ready (2.6 to 3.0 us).
     - In CI the supply current falls from 9.93 to 9.80 mA at tt once ready is high, from 8.97 to
       8.91 mA at ss_hot, from 6.48 to 6.45 mA at ss_cold and from 11.05 to 10.87 mA at ff_cold.
   * - R16
     - With the synchroniser's clock gated, a case that holds en low from time zero gives the
       synchroniser flops neither a clock edge nor a reset event in Icarus. They enter the first
       search unknown, and ready rises on the 12th clock edge, one early.
     - medium
     - The synchroniser's gate also stays open while reset_n is not low. In silicon the flops'
       asynchronous reset pulls reset_n low as soon as en or bias_ok falls, so this changes nothing
       there.
     - The Icarus cases residual and after_ready, whose first search starts from time zero.
     - Both pass, ready on the 13th edge.
   * - R17
     - The power_up case scrambled the two old gate latches but not the synchroniser's gate.
     - low
     - power_up sets all three latches at random before each power-up.
     - power_up.
     - Passes all its 16,276 checks.
   * - R18
     - Opened by en and bias_ok alone, the synchroniser's gate keeps the 10 MHz clock on the two
       synchroniser flops and the main gate's clock pin after ready.
     - low
     - The gate's enable also takes ready in the final step, as the main gate's does.
     - after_ready counts the synchroniser gate's edges with the main gate's.
     - No edge after ready. With the enable of en and bias_ok alone the case fails 24 checks.
   * - R19
     - OpenSTA found the synchroniser gate's enable an unconstrained endpoint, since en and
       bias_ok are false paths.
     - low
     - With ready in the enable, the pin has timed paths from the sequencer's flops, and en and
       bias_ok stay false paths.
     - The flow bench's timing reports, with check_setup.
     - No unconstrained endpoint at either corner. In CI the routed logic has no violation, a worst
       setup slack of 7.615 ns and a worst hold slack of 0.133 ns with the 5 % derate.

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
     - 0.3 of vdd from an rppd divider of 3.1 kohm source resistance, 0.32 V at 1.08 V and
       0.39 V at 1.32 V. It tracks the headroom of the TIA's PMOS input pair, which follows vdd,
       and stays put against the rf hold resistors, as in R9.
   * - DAC fixed unit
     - Steered to one input for good.
     - Joined with ready, as in R5.
   * - TIA loop probes
     - Not named.
     - The feedback network's far ends are pins, joined to the outputs in the channel, as in R11.
   * - Comparator
     - A preamplifier gain of about 8 and a decision in 5 ns at 1 mV.
     - A gain near 5, since the preamplifier's outputs must stay near 0.3 V, and a PMOS-input
       latch behind it, as in R8. The drawn comparator decides 1 mV in 5.5 to 12.7 ns, well
       inside the 50 ns strobe.
   * - LO in the benches
     - 0 to vdd with 20 ps edges.
     - 25% pulses with tanh edges that rise from 10 to 90% in 16 ps, the 10 to 90% time of a
       20 ps ramp. Pulse sources set a breakpoint at every edge, which held the step near 2 ps.
   * - Chain run time
     - At most 10 CPU minutes.
     - 1,226 to 1,285 s of analysis time per corner in the CI run of commit 1599911, with all
       eight cores loaded, and 949 s at tt alone outside CI, as in R6. Magic extracts every drawn finger as
       a transistor of its own. The receiver's benches simulate each drawn cell from signoff's
       extraction with its parallel fingers written back as m copies of one finger
       (olarx/fingers.py), which keeps every figure of the extraction and took the chain at tt
       from 2,552 s to 949 s in runs outside CI. The drawn cells' own configurations simulate the same netlists.
   * - Trim logic clocks
     - Only the two synchroniser flops on the free clock.
     - A further clock gate, opened by en and bias_ok, clocks the synchroniser and the main gate,
       and both gates close once ready is high, as in R1, R13 and R16 to R19.
