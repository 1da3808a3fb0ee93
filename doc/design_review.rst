Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and reported each fault with its failing case.
The plan carries every fix below, with the changes that the design made to it listed after the
table. A second reading of the plan and the specification added P1. Runs of the first cut at the
crossings of the specification's ranges and a reading of its netlists found R8 to R13, and a reviewer who had no part in the fix
for R8 and R9 found R14 and R15 in it. A reviewer who had no part in the change of the trim logic's
clock gates for R1 and R13 worked it through in Icarus and found R16 to R19. Runs of the drawn core
with the LO running after ready, and a reading of its netlists, benches and model by a reviewer who
had no part in the design, found R20 to R24, and the runs that closed R20 found R25. Runs of the
circuit of commit 681edeb and a reading of the plan's sections on large-signal behaviour, the
low-gain setting and the assembled core, by a reviewer who had no part in them, found R26 to R32.
The state
column says what has been run. Figures marked CI come from the CI run that the README names. The
review runs are `make review-runs`: two whole-circuit wake runs at ss_cold on the circuit of
commit 061dc5d, and the decks tia_offset and mixer_dc with 16 samples at tt on the circuit that
the README names.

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
     - Met in CI: 3.87 uA at ff_cold and 85 C with clk running, of which the clock adds 0.31 uA.
       Before the synchroniser's gate the clock added 1.04 uA, as R16 to R19 describe.
   * - R2
     - A supply ramp with en high leaves the flops at their power-up values, and ready can come up
       high with code 000000.
     - high
     - The reset is asserted by en low or bias_ok low and released through the synchroniser.
       Unused sequencer states return to idle.
     - The Icarus case power_up, with every flop and both gate latches randomised at time zero.
       The ramp bench at ss_cold.
     - power_up passes all its checks. The ramp bench meets its rows in CI: ready 1.00 us after the end of its 1 us ramp, residual 0.013 mV.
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
       running costs. The wake runs take 16 to 18 s. The chain now runs at trtol 7 and takes 625 to
       690 s per corner in the CI run that the README names, as the departures below list.
   * - R7
     - The mixer's rf nodes start near 0 V and charge to V_ICM through weakly-on parked switches
       with a time constant near 1 us, and any switch mismatch turns that into a drifting offset.
     - medium
     - The rf nodes are held at V_ICM through rppd from vocm inside the LNA.
     - The wake bench prints the rf nodes' common mode at the first decision.
     - At the first decision the rf nodes sit at 0.300 to 0.399 V, within 0.037 V of the TIA output common mode at each corner, in the CI run of commit 061dc5d. The drift between the first and the last decision is measured
       under R23.
   * - P1
     - A supply ramp with en high can leave the TIA latched at the rail, because its pull-downs
       act only while en is low. The logic still raises ready.
     - high
     - The TIA's enable is the bias's bias_ok, so its pull-downs stay on and its output stage off
       until the bias is up. The helper devices of R4 remove the latched state.
     - The ramp bench at ss_cold, with rows on the offset, the ready time and both output common
       modes.
     - Met in CI: both output common modes at 0.348 V after the ramp at ss_cold.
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
     - Met in CI: residual 0.33 to 5.12 mV over the 16 samples at ff, 1.08 V and 85 C. The drawn comparator's worst offset is 3.13 mV (ss_cold) against 6 mV.
   * - R9
     - The TIA outputs settled at 0.278 V at ff, 1.08 V and 85 C, and at 0.249 to 0.307 V with
       mismatch, below the project's 0.3 V row.
     - high
     - vocm comes from a 3.1 kohm divider at 0.3 of vdd, stiff against the LNA's rf hold resistors.
       The common-mode amplifier is three times wider, and the first-stage loads and their mirrors
       are 8 um by 1 um and 3.2 um by 1 um.
     - The ramp rows at ss_cold and the row ramp_output_cm_fast_hot at ff, 1.08 V and 85 C.
     - Met in CI: 0.348 V after the ramp at ss_cold and 0.318 V at ff, 1.08 V and 85 C.
   * - R10
     - At ss_hot the trim left up to 11.0 mV, more than it found, because the comparator's
       offset exceeded the TIA's.
     - medium
     - As R8. The comparator's offset on the schematic is below 1.8 mV at every corner and sample.
     - The rows offset_residual_mc_corners and ready_time_mc_corners, 16 samples of the wake bench
       at ss_hot, ss_cold and ff_cold.
     - Met in CI: residual at most 3.97 mV at ss_hot, 5.91 mV at ss_cold and 3.92 mV at ff_cold, ready at 1.29 us.
   * - R11
     - Two zero-volt loop probes inside the TIA cell, which LVS refuses.
     - high, for the layout
     - The feedback network's far ends, the feedback resistors and capacitors and the common-mode
       sense, are the pins fbp and fbn. The channel joins them to the outputs, and the stability
       bench breaks the loop there.
     - LVS of the drawn TIA. The stability bench and the TIA's row tia_loop_margin through the pins.
     - Met in CI: the drawn TIA matches its schematic, and its loop margin is 61.9 to 65.4 degrees.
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
     - Met in CI: 5.9 to 13.9 ns over the corners and samples.
   * - R15
     - After ready the comparators' preamplifiers are off, but the bias still sank their 10 uA
       reference through the power-down switch, 15 to 31 uA for both at ff, 1.08 V and 85 C.
     - low
     - A series switch opens the reference leg while the comparator is disabled.
     - The wake bench prints the supply current while the comparators are enabled (1.0 to 1.2 us)
       and after ready (2.6 to 3.0 us).
     - In CI the supply current falls from 9.92 to 9.79 mA at tt once ready is high, from 8.96 to
       8.90 mA at ss_hot, from 6.46 to 6.43 mA at ss_cold and from 11.04 to 10.86 mA at ff_cold.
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
   * - R20
     - The trim nulls each channel with the LO parked, where a TIA input sees about 400 kohm
       through the off switches. Once the LO runs it sees the on switches and, through the shared
       rf nodes, the other channel, so the TIA's noise gain rises from 1.01 to about 3.4 and each
       input offset also drives the other channel's output. Mismatch samples 1 and 2 at tt gave
       12.7 and 10.0 mV while receiving, against 2.4 mV or less parked (receive bench at trtol 1,
       outside CI, on the circuit of commit 1818ba9).
     - high
     - The TIA's input pair is 480 um by 1 um and its loads 20 um by 2.5 um, which takes its
       input-referred offset from 1.22 to 0.31 mV sigma (review deck tia_offset, extracted, 16
       samples at tt, on the circuits of commits 1818ba9 and 8af23e8). The common-mode loop was rebalanced for the larger loads.
     - The receive bench wakes and trims with the LO parked, starts the LO at 1.5 us and reads each
       channel's mean output from 1.55 to 1.60 us (row receive_offset, 16 samples at tt). The chain
       deck's mean output over its gain window (row chain_offset, every corner).
     - Met in CI: 1.38 to 7.15 mV in the worse channel over the 16 samples at tt, where samples 1
       and 2 now read 1.97 and 2.56 mV, and 0.04 to 0.23 mV in the chain at the four corners. The
       design aims at half the limit, 6 mV, which sample 13 misses because of R25.
   * - R21
     - The model read the TIA's noise with the LO parked and only at 5 MHz, where the running
       mixers give it about 1.6 kohm and the other channel's noise, and WLAN subcarriers start at
       312.5 kHz.
     - medium
     - The model's TIA noise comes from a noise analysis of both channels with the running mixers'
       measured admittance matrix in place of the mixers, at 312.5 kHz and 5 MHz.
     - The model bench prints nf_db (5 MHz) and nf_low_db (312.5 kHz) while receiving, and
       nf_parked_db, at every corner.
     - In CI at tt, 5.44 dB at 5 MHz and 6.21 dB at 312.5 kHz while receiving, against 3.66 dB
       parked. Over the corners 4.20 to 7.00 dB and 5.06 to 7.59 dB. A model estimate, since the
       switches' own noise is left out.
   * - R22
     - Without mismatch the drawn comparator's offset was 2.375 mV at ss_cold against the 0.125 mV
       floor of its schematic (offset bench outside CI, circuit of commit 1818ba9), since its two
       halves were wired differently.
     - medium
     - Every differential pair of wires is mirrored about the cell's axis with equal crossings,
       and the load resistors and clock risers stand on both sides of the latch. The model takes
       each corner's offset without mismatch from the extracted cell as the mean of its draw.
     - Row comparator_systematic_offset in the comparator's configuration, at most 0.5 mV at five
       corners.
     - Met in CI: 0.125 mV, the search's floor, at every corner. The wake bench's residual
       without mismatch at ss_cold fell from 4.10 to 0.013 mV.
   * - R23
     - The drift of the output between the first and the last decision had not been measured.
     - low
     - None needed.
     - The drift bench holds both codes at mid-scale from enable and reads the differential
       outputs at the times of the first and last strobe (row search_drift, 16 samples at ss_cold
       and ff_cold).
     - Met in CI: at most 0.0004 mV over the 16 samples at ss_cold and at ff_cold.
   * - R24
     - A search that runs while the LO starts decides its early bits at the parked gain and its
       late ones at the running gain, and still raises ready.
     - low
     - The datasheet's wake-up timing states that the LO stays parked from enable until ready.
     - None, a statement of use. The receive bench fails with no figure if ready has not risen
       100 ns before the LO starts.
     - Stated.
   * - R25
     - With the TIA's share cut, the mixers' own offset while receiving dominates. Each switch
       pumps part of its channel charge from one baseband terminal to the other at every LO edge
       when its threshold is mismatched.
     - medium
     - The model takes the mixers' own offset from 16 fixed-seed mismatch samples of the LNA and
       both mixers at each corner, with the LO running and each channel's baseband terminals held
       at one voltage, and draws it into both channels through the feedback resistors. The drawn
       mixer's common-centroid row removes any systematic share from the wiring but leaves the
       threshold mismatch of the 44 um by 0.13 um switches as it was.
     - Model bench at every corner, and the receive bench's 16 transistor samples at tt.
     - Modelled. At tt the model's sigma while receiving is 2.92 mV on I and 3.83 mV on Q, of which
       the mixers' own share is 2.37 and 3.34 mV, against 2.26 and 3.22 mV over the receive bench's
       16 transistor samples in CI. That is 19 % high on the worse channel and 29 % high on I, where
       the model without the mixers' offset was 41 % low. The receive row of 12 mV holds, with the
       worse channel at 0.26 to 8.80 mV.
   * - R26
     - In the low-gain setting each cascode segment carries an eighth of M2's bias and of its
       signal, so the folded cascode cuts off near 33 mV incident per side and the setting's P1dB
       lies near -16 dBm, not the -12 dBm first planned.
     - high
     - The plan's target for the low setting is -16 dBm. More would need about 2 mA more in M2
       per side.
     - The model's P1dB in each setting at every corner, and the transistor tone sweep at tt.
     - Measured, and the case's bound does not set the P1dB. The cascode cuts off on the troughs
       near 90 mV incident in the low setting, as the case says, but the gain has fallen only 0.1
       dB there. The 1 dB point lies at 258 mV, -4.8 dBm, where the TIA's swing runs out
       (`make linearity`, low setting, schematic netlists of commit 70d058d). Row model_p1db_low,
       at least -16 dBm, gives -7.2 to -4.6 dBm over the corners in CI.
   * - R27
     - Sixteen receive runs in the low setting and a settling run would add about 60 CPU minutes
       to CI, beyond its bound.
     - high
     - One whole-receiver run at tt trims, receives, changes the setting and reads the settling and
       the low setting's offset. The model gives the low setting's offset from each setting's
       running admittance, and a make target runs 16 transistor samples outside CI.
     - The README records CI's whole CPU time.
     - Built as the fix says. The setting bench takes 253 s of analysis at tt and the edges bench
       about 40 s per corner. CI's time stays open in the pending list, with the figures in the
       README.
   * - R28
     - A change of setting moves about 0.6 pC on the switched cascode gate lines, which the 10 uA
       cascode diode needs about 60 ns to take away, so the LNA is nearly off meanwhile.
     - medium
     - The switched gate lines are driven by a bias leg of about 100 uA or a follower.
     - A change-of-setting run reads the LNA's current into the mixers after each edge and the
       baseband's return to within 1 mV.
     - Fixed. The switched lines draw on a diode of 210 uA, 200 uA of it from a leg mirrored from
       the input pair's bias, through transmission gates of 16 um NMOS and 32 um PMOS. With the
       first gates, 2 and 4 um, the current took 38.7 ns at ss_cold (see the failure notes). The
       edges bench, row current_recovery at most 20 ns at every corner, and the setting bench at
       tt are in CI.
   * - R29
     - With the Q channel mirrored about the I/Q axis, the assembled core balances I against Q but
       not rf_p against rf_n, and the LO drives a current into the rf pair in proportion to
       (a - b - e + f) of the couplings, about 1.3 mV of DC at each output per 0.1 fF, which the
       parked trim cannot remove.
     - medium
     - Each rf line couples equally to both lines of each LO pair, crossing at right angles or
       with the pair swapped at mid-length, and the extraction's term stays under 0.1 fF.
     - A figure from the core's extraction, and the receive bench on the assembled core.
     - Open. The core is not yet assembled. The receive bench now prints the LO at the antenna,
       at most -92.2 dBm differentially and -96.9 dBm in common mode over 16 samples at tt in CI, on
       the drawn cells without the core's wiring.
   * - R30
     - A DC sweep overstates the TIA's linearity while receiving, since its loop gain at the
       third-order products of a few MHz is only 19 to 32 dB, and a model built on it would give
       an IIP3 15 to 20 dB too high.
     - medium
     - The model's large-signal part is two stages at each corner: the LNA's fundamental current
       into the running mixers against the incident wave, from a stepped tone at the LO, and the
       channel's output against current at one and two tones of IF, driven through the running
       mixers' conductance with no LO. The mixer is taken as linear.
     - Rows model_p1db, at least -27 dBm, and model_iip3, at least -17 dBm, at every corner; the
       transistor runs of `make linearity` at tt outside CI.
     - Met in CI: the model's P1dB is -24.0 to -21.3 dBm and its IIP3 -13.4 to -4.7 dBm over the
       corners. At tt the transistors give a P1dB of -23.2 dBm against the model's -23.0 dBm, and
       intercepts of -4.4 to -6.9 dBm on the two products that grow at 3 dB/dB, against the model's
       -7.8 dBm. The other two products do not follow their slope, so the transistors give no
       intercept for the receiver as a whole.
   * - R31
     - In the low setting the output segment's source sees the dump devices, so most of its
       channel noise reaches the output and the LNA's noise figure comes near 9 dB.
     - low
     - The specification's rows describe the receiver with low_gain low, and the low setting's
       noise figure is reported.
     - The noise bench in each setting at every corner.
     - Measured. The case understates the rise: the output segment carries an eighth of the
       cascode's transconductance, while seven eighths of its own channel noise current reach the
       output, so its noise referred to the input is several times the source's. In CI the LNA's
       noise figure in the low setting is 12.2 to 14.9 dB over the corners (noise bench), against
       2.3 to 3.9 dB in the high setting, and the receiver's is 17.1 to 19.6 dB (model).
   * - R32
     - The conversion gain tilted by about 1.9 dB across a 20 MHz channel on the schematic LNA and
       mixers, and the model, which took the current division at one frequency, was 0.96 dB under
       the transistors on the lower sideband.
     - medium
     - The model takes each sideband's current division from the LNA's output impedance and the
       running mixers' rf-side impedance on that side. The agreement bench converts a
       lower-sideband tone at 5.19 GHz in the same run as the 5.205 GHz tone. Output tanks tuned
       to resonate at the LO left the lower-sideband tone 3.1 dB under the upper one and coupled
       the running channels (see the failure notes), so they stay at 3 nH.
     - Row model_agreement_lower, at most 1 dB at every corner; `make linearity` records the
       channel's shape about LOs at 5.15, 5.2 and 5.35 GHz.
     - Met in CI: at every corner the model is within 0.21 dB of the transistors on the upper
       sideband and within 0.39 dB on the lower. With every cell drawn the tilt is gone. About a 5.2
       GHz LO the transistors' gain from -10 to +10 MHz spans 0.70 dB, symmetric within 0.04 dB,
       which is the TIA's roll-off, and about 5.15 and 5.35 GHz it spans 0.74 and 0.94 dB (make
       linearity at tt).

Findings of the drawn front end
-------------------------------

Drawing the LNA core, the mixer and the bias, and running the receiver on their extraction, found
the cases below. Each is in `doc/failures.rst` with its cause.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Fix
     - Test or run
   * - With the drawn bias the power-down operating point failed on nan, and the sleep bench read
       112 uA at tt and 85 C from logic latches left at mid-rail.
     - The finger merge drops shorted dummies, whose lumped diffusion caused the nan, and the
       sleep bench starts from a supply ramp.
     - Sleep bench, 3.77 uA at ff_cold and 85 C in CI.
   * - Gear integration stopped at vocm during the drawn bias's start-up in one drift sample at
       ss_cold, so the drift row had no figure.
     - The drift deck integrates with trapezoids at the same tolerance.
     - Drift bench, 32 samples, at most 0.0007 mV in CI.
   * - Shorted dummies between the mixer's switches took the whole diffusion of rfp, rfn and bbp
       in the extraction, nearly doubling their junction capacitance.
     - The mixer row has no dummies, four 11-finger segments with minimum diffusion gaps.
     - Mixer configuration, SIGNOFF PASS in CI.
   * - The mixer's gate load is 119 to 130 fF per LO phase drawn, against about 100 fF in the
       plan, since the LO lines add 25 to 31 fF.
     - None. The LO lines run mirrored and narrow over the gates. The switches' on-resistance
       (64.6 ohm at ss_cold against 80 ohm) would allow narrower switches, which was not tried.
     - Switch bench, printed at five corners.
   * - LVS does not compare resistor bodies, so the bias's RS drawn at 29.06 um in place of 29 um
       passed.
     - RS drawn at its own length, read in the extracted netlist.
     - Bias configuration, extracted netlist.
   * - Magic exits 0 after an error in a layout script, so a stale GDS was judged once.
     - The layout rule deletes the GDS before Magic runs.
     - Every layout build.

Findings of the large-signal work
---------------------------------

Measuring the large-signal behaviour and adding it to the model found the cases below. Each is in
`doc/failures.rst` with its cause.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Fix
     - Test or run
   * - Output tanks of 7 nH, resonant at the LO, raised the running mixers' noise gain from 3.5
       to 6.0 and the coupling between the channels from 0.05 to 4.4, and left the lower-sideband
       tone 3.1 dB under the upper one.
     - The tanks stay at 3 nH, inductive at the LO.
     - Model and agreement benches at tt, outside CI, circuit of commit b3b147c.
   * - The mixer block counted the current that circulates between the TIA input's inductive
       branch and its RF bypass, 0.3 dB at 5 MHz and 1.5 dB at 10 MHz, and most of the model's
       0.70 dB excess at ss_cold.
     - The block senses the whole current into each TIA input.
     - Rows model_agreement and model_agreement_lower at every corner.
   * - The channel stage read against the current sensed at the TIA's inputs hid the current that
       the running mixers take as the input swings, and understated compression.
     - The stage reads against the Norton source.
     - Model P1dB at tt, -23.0 dBm against -23.2 dBm on transistors.
   * - At ngspice's default trtol of 7 the receiver's third-order products at 5 mV per tone read
       near -55 dBc, a numerical floor.
     - `make linearity` runs the low levels at trtol 1, and the model's channel stage runs at a
       reltol of 1e-5 with a 0.5 ns largest step.
     - Two-tone runs at 2.5, 5 and 7 mV with trtol 1, -64 to -71 dBc at 5 mV.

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
   * - TIA input offset
     - An input offset sigma of 1.5 mV.
     - 0.31 mV sigma extracted, with an input pair of 480 um by 1 um and loads of 20 um by 2.5 um,
       since the running mixers raise the TIA's noise gain to about 3.4 and couple the two
       channels, as in R20. The Miller capacitors are 1.35 pF and a 25 kohm rppd from the
       common-mode sense node to vocm keeps the common-mode loop stable with the larger loads.
   * - Comparator
     - A preamplifier gain of about 8 and a decision in 5 ns at 1 mV.
     - A gain near 5, since the preamplifier's outputs must stay near 0.3 V, and a PMOS-input
       latch behind it, as in R8. The drawn comparator decides 1 mV in 5.9 to 13.9 ns, well
       inside the 50 ns strobe.
   * - LO in the benches
     - 0 to vdd with 20 ps edges.
     - 25% pulses with tanh edges that rise from 10 to 90% in 16 ps, the 10 to 90% time of a
       20 ps ramp. Pulse sources set a breakpoint at every edge, which held the step near 2 ps.
   * - Chain run time
     - At most 10 CPU minutes.
     - 625 to 690 s of analysis time per corner in the CI run that the README names, with all
       eight cores loaded, at trtol 7 in place of the 1 that the logic's XSPICE devices impose. At
       tt, on the circuit of commit 1818ba9 and outside CI, trtol 7 took 541 s and 39,214 points
       against 1,308 s and 95,759, as in R6. Magic extracts every drawn finger as
       a transistor of its own. The receiver's benches simulate each drawn cell from signoff's
       extraction with its parallel fingers written back as m copies of one finger
       (olarx/fingers.py), which keeps every figure of the extraction and took the chain at tt
       from 2,552 s to 949 s in runs outside CI. The drawn cells' own configurations simulate the same netlists.
   * - Trim logic clocks
     - Only the two synchroniser flops on the free clock.
     - A further clock gate, opened by en and bias_ok, clocks the synchroniser and the main gate,
       and both gates close once ready is high, as in R1, R13 and R16 to R19.
