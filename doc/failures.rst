Design failures
===============

Each entry gives what failed, its cause and the fix that is now in the design. Figures of a failed
version come from trial runs of the bench that the entry names, which were not kept. Figures of the
design as it stands come from the CI run that the README names, or from the bench given.

DAC most significant bit short of current at ss_cold
----------------------------------------------------

With 1 um NMOS steering switches, the 40 uA of bit 5 could not pass at ss_cold and 1.08 V,
where the switch has only 0.73 V of gate drive above a source at 0.35 V. The unit's drain rose to
1.0 V, its PMOS left saturation, and the full-scale current fell from 79 uA to 58 uA. The switch
width now follows the bit weight (0.5 um up to bit 2, then 1, 2 and 4 um). The DAC bench at ss_cold
gives 78.8 uA of full scale with the most significant unit's drain at 0.39 V.

Comparator repeated its previous decision
-----------------------------------------

The first comparator drove a NAND set-reset latch straight from the StrongARM outputs. The NAND
stack that held the stored state loaded one latch output with a channel and the other without, so
for a 0.5 mV input the latch resolved towards its previous decision. Two inverters now isolate the
StrongARM outputs, and the set-reset latch follows them. Both outputs see the same load in every
state. The PMOS-input latch that replaced this one keeps the two inverters, followed by a NAND
set-reset latch, since its outputs rest low.

Comparator preamplifier in triode
---------------------------------

With 32 kohm loads the preamplifier outputs sat near 0.76 V at tt, which left the PMOS pair with
about 0.1 V across it, and the gain fell to 1.6. The loads are now 24 kohm and the pair is 16 um by
0.5 um. The comparator bench of that version gave a gain of 5.6 to 6.9 over the four corners at
0.35 V input common mode, with the latch inputs at 0.52 to 0.59 V. The same fault came back at a
lower input common mode, which the next two entries describe.

Comparator threshold tens of millivolts off at fast, hot and low supply
-----------------------------------------------------------------------

At ff, 1.08 V and 85 C the wake bench's 16 mismatch samples left residuals of 7.8 to 97 mV, while
the same corner without mismatch left 0.003 mV. The comparator's threshold sat as far as 58 mV
from zero. The TIA outputs, which are the comparator's inputs, sat at 0.25 to 0.28 V there, and
the preamplifier's 24 kohm loads held its outputs near 0.52 V, which the NMOS latch pair needed.
With its drain 0.27 V above its gate, the PMOS input pair left saturation, the preamplifier's gain
fell below one, and the latch's own offset reached the input. The latch is now a PMOS-input
StrongARM, whose inputs work near 0.3 V, and the preamplifier's 10 kohm loads hold its outputs
there, below its gates at every corner. The input pair is 64 um by 0.5 um in weak inversion for a
gain near 5. The offset bench gives the same threshold at 0.25 and 0.45 V input common mode.

Comparator latch offset at the fast corners
-------------------------------------------

The first PMOS-input latch had a 4 um by 0.13 um tail. Its own offset, measured with the
preamplifier removed, was 5.8 mV rms at tt and 10.4 mV rms at ff_cold over 12 samples, and the
comparator reached 7.1 mV at ff_cold. Most of it came from the cross-coupled NMOS pair, which
regenerates before the input pair has built up a difference when the tail is strong. The tail
was made 0.5 um by 0.5 um, which lengthens the integration, and the latch pairs 16 um by 1.2 um
and 8 um by 1 um. The latch's own offset fell to 1.0 mV rms at ff_cold. The tail later became
1 um by 0.3 um for speed, as the entry on the offset bench describes, and the comparator's worst
over 16 samples on the schematic is then below 1.8 mV at every corner.

TIA output common mode below vocm at fast, hot and low supply
-------------------------------------------------------------

At ff, 1.08 V and 85 C the TIA outputs settled at 0.278 V against a vocm of 0.296 V, and at 0.245
to 0.327 V over 16 mismatch samples. vocm came from a divider of 25 kohm source resistance, and
the LNA's rf hold resistors, 15 kohm to the mixer nodes at the TIA input common mode, pulled it
towards that common mode. This closed a second loop around the common-mode feedback that
multiplied the feedback's own offset by about 2.7. The divider now has 3.1 kohm of source
resistance and sits at 0.3 of vdd. The common-mode amplifier's pair is three times wider, and the
first-stage loads and their mirrors are 8 um by 1 um and 3.2 um by 1 um, so that a given current
mismatch moves the output less. Over the same 16 samples the outputs now sit within 10 mV of
vocm, at 0.314 to 0.329 V.

Common-mode margin lost with the wider error pair
-------------------------------------------------

With the common-mode amplifier three times wider, the common-mode phase margin fell to 16 to 34
degrees. The 50 kohm sense resistors and the wider pair's gate capacitance put a pole near 100
MHz at the sense node. A 200 fF cap_cmim now bypasses each sense resistor, and the common-mode
margin is 72 to 79 degrees on the schematic.

Comparator offset bench read undecided outputs
----------------------------------------------

The first offset bench strobed the comparator 20 ns after the start of each run, for 20 ns. The
drawn comparator, then with a 0.5 um by 0.5 um latch tail, needed 19 to 22 ns to decide 1 mV at
ff, 1.08 V and 85 C, so the bench read undecided outputs and stopped on 12 of its 80 runs. With
50 ns strobes, as the logic gives them, two runs at ss_cold still failed: their decisions were not
monotonic in the input. Each run starts from an operating point that ngspice reaches only
through gmin stepping, and the bias was still settling when the first strobe came. The strobes
now start at 300 ns, the latch tail is 1 um by 0.3 um, and the drawn comparator decides 1 mV in
the times that the README lists.

TIA output common mode moved with the finger width
--------------------------------------------------

To shorten the chain runs, the TIA's second-stage loads and tail were drawn with 17 um fingers
instead of 8.5 um, and the input pair with 7.5 um fingers instead of 5 um, which took 40
transistors out of each extracted TIA. The extracted TIA's output common mode then sat at 0.358 V
at ss_cold against a vocm of 0.318 V, where the 8.5 um layout and the schematic give 0.328 V. The
probable cause is the tail's narrow-width effect, since the tail no longer matched the 6.8 um
fingers of its reference and of the common-mode amplifier's tail, and the common-mode amplifier
had to carry the difference. The layout is back to its 8.5 um and 5 um fingers.

Chain run time with the drawn cells
-----------------------------------

Magic extracts every finger as a transistor of its own, so the drawn TIAs, DACs and comparators
brought the receiver from about 320 to about 860 transistors, and each time point cost about
four times as much. The chain at tt with pulse sources on the LO had not finished after 40
minutes. Each pulse edge is a breakpoint, after which ngspice holds the step near 2 ps. The LO
phases are now tanh pulses, which set no breakpoints, and the chain deck integrates with the
trapezoidal rule. The chain at tt then took 37 minutes, with 27.9 dB of gain against 27.7 dB with
the pulse sources on the schematics.

Layout traps in Magic on IHP
----------------------------

The kit's device generator centres a device's bounding box on its origin, so with the gate
contact on one side the channel sits 0.095 um off it, and it gives every terminal a via and a
metal2 pad unless they are turned off, which blocks metal2 routing. Magic writes rppd without
its EXTBlock layer, so each script writes a small GDS cell of EXTBlock rectangles and reads it back
with `gds readonly true`. Long resistors split into 24 um pieces made the operating point of the
loop bench fall back to a transient one at ss_cold, so they stay in 48 um pieces. In the first
drawn comparator the tracks were ordered by first use, and the uneven coupling between the latch's
pairs gave a systematic offset of 2 to 4 mV. Each pair's tracks now nest about the middle of the
row and end at their last contact, and the offset without mismatch is below 0.8 mV.

TIA latched with its inputs above the pair's range
--------------------------------------------------

The first TIA had its common-mode feedback acting only on the first-stage NMOS loads. The DC
operating point at every corner settled with the inputs near 1.17 V and the outputs at the rail.
There the PMOS input pair is off, nothing lifts the first-stage outputs, and the second-stage
NMOS stays off, so the common-mode loop has no path left. Two PMOS helpers now share the input
pair's tail, with their gates at vdd/2 from a divider that power-down opens. In normal operation
they sit 0.2 V below conduction. When the inputs rise out of range they take the tail current,
lift both first-stage outputs and pull the outputs down, which removes the second state.

TIA tail out of saturation at ss_cold
-------------------------------------

With a 20 um input pair and a 48 um tail, the tail kept only 0.09 V at ss_cold and 1.08 V, its
current fell, and the output common mode sat 36 mV above vocm. The pair is now 60 um by 0.25 um in
weak inversion and the tail 136 um, each with a reference diode of its own current density. The
tail then kept 0.17 V at ss_cold with the input common mode at 0.376 V.

Common-mode loop of the TIA unstable
------------------------------------

The first stability run gave a differential phase margin of 54 degrees but a common-mode margin
of -2 degrees at 71 MHz. The 8 um by 1 um first-stage loads put a pole near 80 MHz at the node
that the common-mode amplifier drives. The loads were made 4 um by 0.5 um, the common-mode
amplifier ran at 40 uA into diodes of one fifth of the loads, and the margin became 46 to 49
degrees over the corners. A wake run at ff_cold with that TIA showed the same fault as a common-mode oscillation of
0.4 V at 78 MHz on both outputs, which the differential offset alone did not reveal. The margin
was then raised further: the common-mode amplifier now runs at 80 uA into diodes of 1/2.5 of the
loads, and the Miller nulling resistor went from 300 ohm to 2.1 kohm, which puts a left-half-plane
zero near 110 MHz. The stability bench then gave 70 to 75 degrees in the differential loop and 67
to 73 degrees in the common-mode loop. The loads and the amplifier changed again for the output
common mode, as described above.

Trim residual up to a whole DAC step
------------------------------------

The Icarus case that sweeps the channel's offset in 0.1 mV steps found residuals of -4.9 mV at a
5 mV step and -5.9 mV at a 6 mV step. A sign comparator ends the search on the last level at or
below zero, and a unit that is on during the search shifts the compared levels with the rest, so
it cannot centre the result. The fixed unit is now dumped to vss during the search and joins the
positive TIA input once ready is high. The same sweep then stays within half a step.

Time reversal in the Icarus co-simulation
-----------------------------------------

The first wake run printed "time reversal in Icarus Shim VPI" at seven clock and strobe edges, and
each such error voids a run. An input bridge delay of 50 ps put the event into a later analog step
than the crossing, and when ngspice rejected that step the Icarus side had already advanced. With
1 ps delays on the input bridges the event falls in the step of its crossing and no reversal is
left. The output bridges keep their 50 ps edges.

Chain run over its time limit
-----------------------------

At reltol 1e-4 the chain deck had not finished after 20 minutes. With the LO running, ngspice takes
steps near 2 ps whatever the step bound, because of the 20 ps LO edges and the switch currents.
The chain deck alone now sets reltol to 1e-3, and in the CI run it took 877 s for 158,662 points
at tt. The wake
benches keep 1e-4, since they resolve offsets of a fraction of a millivolt.

LNA bias and match
------------------

The first LNA drew 8.6 mA, because its bias mirrors ran with 1.1 V across M1 and 0.55 V across the
diode. The diodes were resized. Its input match was then only -10 dB, with a real input part of
30 ohm and the DC block adding -16 ohm, so Ls went from 0.6 to 0.9 nH and Lg was retuned. The LNA
then took 0.95 us to settle after en, because 10 uA charged two 4 pF DC blocks and a 2 pF
decoupling capacitor. With 2 pF blocks and 1 pF of decoupling it settles in 0.52 us.

Mixer on-resistance
-------------------

With 24 um switches the on-resistance at ss_cold was 166 ohm, against 80 ohm wanted beside the
650 ohm of the Ld tank. The switches are now 44 um wide and give 78 ohm.

Coil model missing from the LNA netlist
---------------------------------------

With the coil model only in the simulator's include list, the LNA netlist referred to a coil
subcircuit that the sign-off did not find, and xschem wrote an empty coil subcircuit of its own.
The coil symbol now copies spice/coil.spice into the netlist. ngspice has no pi in parameter
expressions, so the model writes the number.

Gain model with square switching read 1.4 dB high
-------------------------------------------------

The first gain model multiplied the LNA's current into the mixers, found by an AC run with one LO
phase held on, by the square-wave factor sqrt(2)/pi and the TIA's transimpedance. At tt it gave
29.3 dB against 27.9 dB from the chain. The static run sees the TIA's baseband capacitance as the
mixer's load, while the switching mixer also loses current to the harmonics of the LO, where the
LNA's output and the rf nodes' capacitance shunt it, and its switches conduct fully for only part
of each 48 ps pulse. The mixers' share now comes from a transient of both mixers alone between the
LNA's output impedance and the TIA's input impedance, which gives 0.372 of the LNA current at tt
against 0.434 from the static run, and the model reads 28.0 dB (model bench, tt, merged
extraction, outside CI).

Free clock in power-down with the routed logic
----------------------------------------------

With the routed netlist in the sleep bench at ff_cold and 85 C, the running clock added 1.04 uA to
the power-down current, against the project's 0.5 uA, although only the two synchroniser flops and
the main gate's clock pin saw it. A further sg13g2_lgcp_1, opened by en and bias_ok and closed at
ready, now clocks the synchroniser and the main gate, and the clock adds 0.31 uA (sleep bench,
CI). The design review lists the change as R1 and R16 to R19.

Fingers merged as one device of ng fingers
------------------------------------------

The first merge of the extracted fingers wrote each device with ng fingers. The kit's model gives
such a device about a quarter less gate overlap capacitance than the same fingers apart, and the
TIA's loop margins at tt moved from 70.10 to 70.70 degrees (differential) and from 70.82 to 72.21
degrees (common mode). The merge now writes m copies of one finger, which gives 70.097 and 70.822
degrees, the figures of the extraction finger by finger (stability bench at tt outside CI, and
the same in the CI run of commit 1599911).

Flow raced under a parallel make
--------------------------------

The planted SAR fault rebuilds the logic inside signoff, which passes on the -j of the make that
started it. The stock flow then ran two floorplan targets at once and stopped for a missing
2_1_floorplan.sdc, and a fault whose build fails counts as not caught. The flow's make now runs
with -j 1 whatever its caller gave.

Trimmed offset returned once the LO ran
---------------------------------------

The trim nulls each channel with the LO parked, where a TIA input sees about 400 kohm through the
off switches. Once the LO runs it sees the on switches and the other channel through the shared
rf nodes, so the TIA's noise gain rose from 1.01 to about 3.4 and each channel's input offset also
drove the other channel's output. With an input pair of 60 um by 0.25 um and loads of 8 um by 1 um
(1.22 mV sigma of input offset extracted, review deck tia_offset, 16 samples at tt, on the
circuit of commit 1818ba9), the receive
bench gave 10.0 and 12.7 mV in mismatch samples 2 and 1 at tt on the circuit of commit 1818ba9,
against 2.4 mV or less parked. The input pair is now 480 um by 1 um and the loads 20 um by 2.5 um,
which gives 0.31 mV sigma extracted in the same deck on the circuit of commit 8af23e8, and the
receive bench holds each of 16 samples at tt to 12 mV in the CI run of that commit.

TIA common-mode loop with the larger first stage
------------------------------------------------

The first stage was enlarged for a smaller input-referred offset (R20). With loads of 16 um by
4 um, about 1 pF more at the cmfb node put a slow pole in the common-mode loop, and its phase
margin fell to between -6 and 10 degrees in the stability bench. Loads of W/L 2 to 2.5 could not
carry the pair's current at ss_hot, where the operating point settled with the outputs at 0.06 to
0.2 V. The loads are now 20 um by 2.5 um (W/L 8 as before), the CMFB diodes have the loads'
length, the sense pair is 16 um, the Miller capacitors are 1.35 pF, and a 25 kohm rppd from the
sense node to vocm halves the common-mode loop gain. A stronger divider of 10 or 16.7 kohm let the
outputs latch high near 0.81 V after a supply ramp at ss_cold, since the sense pair never turned
fully off, and a 12 um sense pair starved the CMFB tail and set the output common mode 17 mV below
vocm, 0.302 V after a ramp at ff, 1.08 V and 85 C. These figures come from trial runs of the
stability and ramp benches that were not kept.

Drawn comparator offset at ss_cold from unequal wiring
------------------------------------------------------

Without mismatch the drawn comparator's offset read 2.375 mV at ss_cold and 0.375 to 1.375 mV at
the other corners, against the 0.125 mV floor of the bench's search on its schematic (offset bench
outside CI, circuit of commit 1818ba9). The two
halves of the layout loaded their nets differently. lp ran 0.4 um from the tail track and lm
1.0 um from it (15.8 against 12.9 fF), outn coupled 1.80 fF to clkb against 0.27 fF on outp, inp
coupled 0.67 fF to clk against 0.01 fF on inn, and the load resistors sat side by side on one side
of the latch. Averaging every extracted capacitor with its mirror image took the offset at ss_cold
to -0.016 mV, in a run outside CI of a copy of the offset deck with a nine-step search, which was
not kept. The script now mirrors every differential pair of wires about
the cell's axis with equal crossings and via counts, places the load resistors on either side of
the latch and gives the clocks a riser on each side. A first mirrored version lengthened the clock
tracks beside the outer pair, which raised outn's coupling to clk from 0.6 to 2.2 fF, and a shield
on one side of it left outn with 3.1 fF more load to vdd than outp. A narrow body track now runs
on both sides of every band of pairs. The comparator's configuration holds the offset without
mismatch to 0.5 mV at every corner.

Offset while receiving from the mixers' own switches
----------------------------------------------------

With the TIA's input-referred offset cut to about a quarter, the offset while receiving over the
16 samples at tt still reached 7.15 mV, above the 6 mV that the design aims at (receive bench in
the CI run of commit 8af23e8). The mixers themselves draw a mean current from the
TIA inputs once the LO runs. Each switch's channel charge is tens of fC at every LO edge, and the
threshold mismatch of the 44 um by 0.13 um switches leaves part of it pumped from one baseband
terminal to the other. The review deck mixer_dc, which holds the four baseband terminals at the
TIA's input common mode, gives that current times one feedback resistor as 2.18 mV sigma at the I
output and 1.41 mV at the Q output over 16 samples at tt (`make review-runs`, on the circuit of
commit 8af23e8). This now outweighs the TIA's own share.
A larger switch draws more charge for the same relative mismatch, so the fix belongs to the mixer
cell, whose layout and sizing are still open. The row of 12 mV holds.

Model figure lost in ngspice's notes
------------------------------------

The model's block runs wrote ngspice's standard output and standard error into one log. With the
planted short feedback resistors at ss_hot, a note on gmin stepping landed inside the printed line
output_mv_16, the block run found no such figure, and the model bench failed there instead of
missing its gain row, so the fault was not counted as caught (CI run of commit bdce25c). The runner now keeps the two
streams in separate files and checks both for errors, and the faulted model reads 17.5 to 20.1 dB
over the corners in the CI run of 8af23e8.

Dummies of the drawn bias kept by LVS
-------------------------------------

The first drawing of the bias had MN2's dummy fingers with their gates on vss and MP1's on vdd,
while their outer strips shared the diffusion of an active device. LVS drops a dummy only when its
drain, gate and source are one net, so each stayed in as an extra device and the match failed.
Each dummy's gate now sits on the net of the strip it shares (src or ng).

Drawn bias off the manufacturing grid
-------------------------------------

A riser at a coordinate of 2.5 nm made Magic round its 0.2 um via3 below the minimum and drop it,
which left oks open in LVS. Risers now snap to a 50 nm grid. ROK's units at 29.065 um put the
EXTBlock markers off the 5 nm grid and gave 14 Rppd.d errors. The units are 29.06 um, which keeps
the total within 0.02%.

Reference resistor drawn at the wrong length
--------------------------------------------

RS was first drawn at ROK's unit length of 29.06 um in place of its own 29 um. LVS passed, since it
does not compare resistor bodies, and the difference showed only in the extracted netlist. RS is now
drawn at 29 um, and the extracted lengths of every resistor were read against the schematic.

Stale GDS judged after a script error
-------------------------------------

Magic exits 0 after an error in a layout script, so the last run's GDS stayed in build/layout, the
Makefile's check for a written file passed, and one DRC and LVS run judged a layout that the script
no longer drew. The layout rule now deletes the GDS before Magic runs.

Mixer dummies that doubled the switch nodes' junctions
-------------------------------------------------------

The first mixer row had dummy fingers between the switches, first with their gates on vss, which
LVS kept as four extra devices, and then with each gate on its own strips. Magic then gave each
shorted dummy the whole diffusion of its node: rfp, rfn and bbp each read 31.5 um2 and 202 um of
perimeter against about 18 um2 drawn, which would have nearly doubled the switch nodes' junction
capacitance in every receiver run. The row is now four 11-finger segments with the minimum
diffusion gap at each empty place and no dummies, which keeps every finger on one pitch and each
switch's centroid on the axis.

Power-down operating point lost with the drawn bias
---------------------------------------------------

With the drawn bias in the receiver the sleep bench read 112 uA at tt and 85 C against 0.84 uA
before (sleep bench at tt, outside CI). A deck that split the supply by block put 26 uA in the logic
and 29 uA in each channel. The operating point at full supply with en low failed in ngspice (gmin
and source stepping both ended on nan at the bias's ng node), and the transient that ngspice then
starts from left the logic's latches at mid-rail. The nan came from the shorted dummies at the ends
of the bias's mirror rows, which Magic had given the lumped diffusion of src and ng. The finger
merge now drops every shorted dummy, as LVS does, which also removes the same doubled junctions
from the TIA's and comparator's tails. The operating point still fails at other nodes, so the sleep
bench now starts each run from a 100 ns supply ramp, as a chip powers up, and reads 0.84 uA at tt
and 3.76 uA at ff_cold and 85 C (runs outside CI on commit 9db8420).

Output tank resonant at the LO
------------------------------

The LNA's output tanks of 3 nH resonate with the drain near 9 GHz, so the LNA's output impedance
at 5.2 GHz is inductive, 55 + j259 ohm at tt. Retuned to 7 nH, it resonates near 5.25 GHz and is
real at about 2.5 kohm, which was meant to give both sidebands the same current division. The
model bench at tt (outside CI, circuit of commit b3b147c) then read a noise gain while receiving of
6.0 in place of 3.5 and a coupling between the channels of 4.4 in place of 0.05, since the
high-impedance rf nodes carry the charge of one channel's switches into the other's. The
receiver's model noise figure rose from 4.4 to 7.3 dB and its sigma while receiving from 3.8 to
5.0 mV, and the transistors' conversion fell to 28.0 dB on the upper sideband and 24.9 dB on the
lower (agreement bench at tt). The tanks are back at 3 nH.

Mixer block counted the TIA input's circulating current
--------------------------------------------------------

The model's mixer block loads each baseband terminal with the TIA's input impedance as a series
resistor and inductor, with the TIA's RF bypass capacitance beside them, and read the baseband
current in the series branch alone. The inductive branch and the capacitor circulate current
between them, so that branch carries more than the mixer delivers, while the TIA's transimpedance
is taken against the whole current into its input. The model read 0.3 dB high at 5 MHz and, once
it carried a lower-sideband tone, 1.5 dB high at 10 MHz (agreement bench at tt outside CI, circuit
of commit b3b147c). This was also most of the 0.70 dB by which the model read high at ss_cold in
CI, where the TIA's loop gain is lowest and its input most inductive. The block now senses the
whole current into each input.

Channel compression read against the sensed current
---------------------------------------------------

The model's first channel stage read the output against the current sensed at the TIA's inputs.
As the TIA's input swings, more of the Norton current flows into the running mixers' conductance
instead, and that loss did not show: at tt the composed gain fell 1.47 dB at 40 mV incident
against 2.28 dB on transistors (output tanks of 7 nH). The stage now reads the output against the
Norton source, scaled by the share that enters the TIA at the smallest level.

Third-order products on the phasor's interpolation
--------------------------------------------------

With a 1 ns largest step, the channel stage's smallest third-order products grew at 2.8 to 2.9
dB/dB, since the correlation interpolates linearly between the simulator's points. A 0.5 ns run
thinned to 1 ns reproduced the floor. The block runs with a 0.5 ns largest step. Its single tone
at 5 MHz, clipped at its last level, also leaked into the lower product's window that followed
it, so the two tones now step first.

Intermodulation at the solver's floor
-------------------------------------

The first two-tone runs of `make linearity` at ngspice's default trtol of 7 read the third-order
products at 5 mV per tone as -54 to -73 dBc, with I and Q up to 19 dB apart on a receiver without
mismatch, and no product grew at its own slope between 5 and 10 mV. With trtol 1 the same level
read -64 to -71 dBc and I and Q agreed within a few dB. The products below about -55 dBc at trtol
7 were the solver's error. The low levels now run at trtol 1, at about 1,700 s a run against
650 s.

Switched cascode lines slow to settle at the slow corners
---------------------------------------------------------

The first low-gain LNA fed each switched cascode gate line from the cascode diode through a
transmission gate of 2 um NMOS and 4 um PMOS, with the diode at 110 uA. Near the bias level both
devices of the gate are barely on at ss_cold, so the last 200 mV of the line drained at about
9 mV/ns, and the line's charge lifted the diode node by about 0.1 V. After a change of setting the
LNA's current into the mixers took 38.7 ns at ss_cold and 27.7 ns at ss_hot to come within 2% of
its final amplitude (edges bench, schematic). The transmission gates are now 16 um and 32 um wide
and the diode carries 210 uA, 200 uA of it from a leg mirrored from the input pair's bias. The
edges bench gives 13.5 ns at ss_cold on the extracted LNA in the CI run of commit 86691e5.

Drain to fold capacitance in the first drawn cascode
----------------------------------------------------

The first drawing of the segmented cascode gave a gain step of 15.7 dB on the extracted LNA
against 18.0 dB on the schematic. Its drain and fold strips ran side by side for their whole
height and put 52.7 fF between drain and fold on each side, which in the low setting bypasses the
dump fingers and carries signal past them. The dump track now lies below the fold track, the fold
strips end short of the drain track and the cascode's vias cover only the bottom quarter of each
strip. That leaves 29 fF, and the step is 16.7 to 17.4 dB over the corners on the extracted LNA
in the CI run of commit 86691e5.

Operating point of the low setting with klu
-------------------------------------------

In the low setting at ss_cold the S-parameter deck's operating point failed gmin and source
stepping on the extracted LNA, and ngspice's transient fallback with the klu solver still ran
after 14 minutes. With the sparse solver the fallback took 20 s. The S-parameter, gain-step and
edges decks now select sparse.

S-parameter runs crossed after a reset
--------------------------------------

The S-parameter deck's first low-setting pass altered the ports' AC sources, changed the setting
with alterparam and reset, and then wrote the run it expected to drive port 2. The reset had
restored the deck's own sources, so port 1 was driven, and the measurement stopped on a file that
showed no excitation on port 2. The low setting's passes now follow the reset in the deck's own
order.
