olarx 5.2 GHz receiver front end
================================

olarx is a direct-conversion receiver front end for 5.15 to 5.35 GHz in IHP SG13G2. A folded-cascode
LNA drives two double-balanced passive current-mode mixers, I and Q, whose baseband currents flow
into two-stage Miller transimpedance amplifiers (TIA) with 2 pF on each output. A 6-bit
sign-steered current DAC at each TIA input nulls the channel's DC offset at every enable, under a
successive-approximation search in the trim logic that reads a preamplified StrongARM comparator
on each output. A constant-gm reference biases every block. The supply is 1.08 to 1.32 V.

.. code-block:: text

                                     clk       en
                                      |         |
                 +------------------ trim logic ------------------------- ready
                 |  code_i   strobe   |   code_q     ^ cmp_i     ^ cmp_q
                 v                    v     v        |           |
    rfp --+-----+  dac_i         comparator_i dac_q     |      comparator_q
          | LNA |   |                 ^        |        |           ^
    rfn --+-----+   v                 |        v        |           |
             +--> mixer_i -- bb_i --> tia_i ---+--------------------+--> ip, in
             +--> mixer_q -- bb_q --> tia_q ---------------------------> qp, qn
                   ^ lo_ip lo_in       ^ lo_qp lo_qn
                   bias (constant-gm reference, vocm, bias_ok) feeds every block

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - rfp, rfn
     - input
     - RF, 100 ohm differential, AC-coupled inside
   * - lo_ip, lo_qp, lo_in, lo_qn
     - input
     - LO at 0, 90, 180 and 270 degrees, 25 % duty, 0 to vdd
   * - clk
     - input
     - 10 MHz calibration clock
   * - en
     - input
     - high to receive, low powers every block down and resets the trim. It must rise only once
       vdd is within its range
   * - low_gain
     - input
     - high selects the low-gain setting, with about 17 dB less gain. It is asynchronous and may
       change at any time while en is high
   * - ip, in, qp, qn
     - output
     - differential I and Q baseband
   * - ready
     - output
     - high once both channels are trimmed, codes frozen while high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.32
     - V
   * - Temperature
     - -20
     - 85
     - C
   * - RF input frequency
     - 5.15
     - 5.35
     - GHz
   * - LO source impedance, each phase, and edge time
     - 50 ohm
     - 20 ps
     -
   * - Calibration clock, through 50 ohm with 1 ns edges
     - 10
     - 10
     - MHz
   * - en and low_gain, CMOS levels through 50 ohm
     - 1 ns edges
     -
     -
   * - Load on each baseband pin
     -
     - 2
     - pF

Electrical characteristics
--------------------------

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold
(1.32 V, -20 C), with the worst-case resistor and capacitor models at ss and the best-case ones at
ff. Rows that name samples add the fixed-seed mismatch samples of those runs. Min and max are
taken over every corner and sample of the row, and typ is the tt value without mismatch where the
row has one. Offsets are given as magnitudes.

The source column says which netlist made each figure. *Extracted* means the receiver with every
analog cell from its drawn layout, extracted with wiring capacitance: the bias, the LNA core, and
the mixer, TIA, DAC and comparator of both channels. The coils are SPICE models outside the drawn
core, and the logic's buffers stay schematics. *Drawn cell* is the cell alone in its own
configuration. *Model* is the Python model,
whose parameters come from block runs of the same netlist at the same corner. *Model estimate*
marks the receiver noise figure, which ngspice cannot simulate on the switching mixers, so the
model combines noise analyses of the blocks with the mixers' measured conversion and baseband
admittance.

.. include:: characteristics.rst

Gain and the model
------------------

The model in ``olarx/model.py`` takes the conversion gain as the product of four block figures.
The LNA's loop current into a short, per volt of the incident wave, and its output impedance come
from AC runs of the LNA alone. A transient of both mixers alone, switching between the LNA's output
impedance (a parallel RLC that meets the simulated impedance at 5.205 GHz and at the LO's third
harmonic) and the TIA's simulated input impedance, carries an upper-sideband tone at 5.205 GHz and
a lower-sideband tone at 5.19 GHz. It gives the running mixers' rf-side impedance on each sideband
and the share of the current into them that reaches each baseband input at the intermediate
frequency. The passive mixers move the baseband impedance up to the LO and its conjugate to the
lower sideband, so the LNA's output current divides differently on the two sidebands wherever that
output is not real. The model takes each sideband's division from the LNA's output impedance and
the mixers' impedance on that side. The TIA's transimpedance at the intermediate frequency comes
from an AC run of the channel with its 2 pF loads. A static current division with square 25 %
switching overstates the mixers' share, most at the slow corners, where the switches are weakest.
The switching transient recovers that loss.

The agreement bench compares the model with a transistor conversion of the whole receiver without
its trim logic, both channels at mid-scale code. The run carries both tones at an incident 2 mV
each, with the LO at 5.2 GHz and the benches' tanh edges, and reads them after 100 ns of settling
over a 200 ns window, one period of the 5 MHz IF and two of the 10 MHz one. The I and Q gains of
each tone are read at its own IF, and the complex baseband I + jQ separates the two sidebands,
which the bench prints as a check of the I/Q balance.

The offset model draws the TIA input pair and loads, the common-mode return pair, every DAC unit
and the comparator's preamplifier pair and latch from the kit's Pelgrom coefficients, with each
device's gm over Id from a run of that device alone at its current in the block. It runs the same
successive-approximation search as the trim logic, with the centring unit, on the DAC levels of the
block run. The comparator's threshold in each draw is its offset without mismatch, found by the
offset bench's search on the extracted cell at the same corner, plus its own draw. The model leaves
out resistor mismatch, comparator noise and kickback.

While the LO runs, the mixers join the TIA inputs of both channels through the LNA's output nodes.
A transient of the LNA and both mixers with the LO running, the baseband terminals held at the
TIA's input common mode, gives the DC admittance matrix between the two channels' differential
terminals. With the LO parked the same terminals see only the off switches, about 400 kohm. A TIA
input offset that the trim nulled at the parked noise gain therefore returns while receiving as
the feedback resistor times the change of admittance times the input offsets of both channels.
The model draws both channels, runs the search on each with the LO parked, and adds that shift.
With the drawn mixers and the LNA's inductive output the coupling terms of the matrix are small
beside the diagonal ones. They grow with the impedance of the rf nodes at the LO.

The mixers also give an offset of their own while the LO runs, since a switch whose threshold is
mismatched pumps part of its channel charge from one baseband terminal to the other at each LO
edge. The same transient, with both baseband terminals of each channel held at one voltage, gives
each channel's current for 16 fixed-seed mismatch samples of the LNA and both mixers at each
corner. The model draws both channels' currents from their second moments, through the feedback
resistors, independently of the TIAs' and DACs' draws.

The receiver noise figure while receiving takes the TIA's input noise from a noise analysis of both
channels with the measured admittance matrix, written as noiseless controlled sources, in place of
the mixers. It leaves out the switches' own noise and uses the DC admittance at every baseband
frequency. The noise figure with the LO parked, which the model printed before, is kept as
``nf_parked_db`` for comparison.

Large-signal behaviour
----------------------

The transistor figures come from `make linearity`, which runs the whole receiver without its trim
logic at tt, every cell extracted, both channels at mid-scale code, on the circuit of commit
77d3a60. That was before the LNA's cascode was segmented for the low-gain setting, and the runs
were not repeated on the present LNA. Each run reads the outputs after 100 ns of
settling. The model's figures come from its two large-signal stages at every corner of the CI run
that the README names. One stage is the LNA's fundamental current into the running mixers against
the incident wave, from a tone at the LO stepped through 12 levels in one transient. The other is
the channel's output against current at one tone of 5 MHz and at two tones of 7.5 and 10 MHz,
driven through the running mixers' conductance with no LO. The mixer between them is taken as
linear, and the LNA's own third-order product as that of a memoryless cubic fitted to its
compression. The input power is that of the incident wave per tone, available from the
100 ohm source.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Figure
     - Conditions
     - Value
     - From
   * - Input P1dB
     - 5.205 GHz tone, LO 5.2 GHz, lower of I and Q
     - -23.2 dBm (30.9 mV incident)
     - transistors, tt
   * - Input P1dB
     - the same tone, every corner
     - -24.1 to -21.3 dBm, -23.2 dBm at tt
     - model
   * - In-band IIP3, per tone
     - tones at 7.5 and 10 MHz above a 5.2 GHz LO, trtol 1
     - -4.4 to -6.9 dBm on I's lower product and Q's upper product, which grow at 2.76 and 3.14
       dB/dB from 2.5 to 5 mV. The other two grow at 2.67 and 1.97 dB/dB there, so the receiver as a
       whole has no intercept. At 5 mV (-39 dBm) the four read -64 to -71 dBc, and from 5 to 7 mV
       all grow at 3.5 to 4.0 dB/dB
     - transistors, tt
   * - In-band IIP3, per tone
     - the same tones, lower of the two products, every corner
     - -13.3 to -5.0 dBm, -8.1 dBm at tt
     - model
   * - Second-order product
     - the same tones at 10 mV incident each (-33 dBm), 8 mismatch samples
     - -55 to -76 dBc, growing by 23 to 42 dB for 6 dB more input, so no intercept. Without mismatch
       and at trtol 1, IIP2 is +31.2 dBm, the lower of I (+33.4 dBm) and Q where both grow at 2
       dB/dB
     - transistors, tt
   * - LO power at the antenna
     - receiving, no tone, differential and common mode, 16 mismatch samples
     - at most -96.4 dBm differential and -97.9 dBm common mode
     - transistors, tt
   * - Gain across the channel, largest less smallest
     - tones 2.5, 5 and 10 MHz either side of the LO, LO at 5.15, 5.2 and 5.35 GHz
     - 0.74, 0.70 and 0.94 dB
     - transistors, tt
   * - Gain across the channel, largest less smallest
     - the same tones, LO at 5.2 GHz, every corner
     - 0.11 to 0.63 dB, 0.11 dB at tt
     - model

The gain holds within 0.07 dB up to 20 mV incident and then falls as the TIA's output reaches the
end of its swing: 28.94 dB at 2 mV, 28.87 dB at 20 mV, 28.45 dB at 28 mV, 26.60 dB at 40 mV and
21.24 dB at 80 mV. The LNA itself expands slightly rather than compresses, by 0.03 dB at 28 mV at
tt in the model's stage. Since the channel clips hard, the third-order products grow faster than
three times the input once the tones reach a few mV. An intercept is given only where a product
grows at its own slope within 0.3 dB/dB between two levels that are both less than 1 dB
compressed, and otherwise the product is reported at its level. At ngspice's default trtol of 7
the products at 5 mV per tone read -54 to -73 dBc, with I and Q up to 19 dB apart, which is the
solver's own error. With trtol 1 they read -64 to -71 dBc, so the runs below 10 mV use trtol 1.

The channel's shape is the TIA's roll-off, symmetric about the LO. The model reads it flatter than
the transistors did, since its gain 10 MHz under the LO is 0.36 to 0.43 dB above theirs at every
corner (agreement bench). Each run carries three tones of
one sideband, separated in the complex baseband I + jQ, where the other sideband's image of each
tone lies 52 to 69 dB down. Every gain settled within 0.05 dB 25 ns after the LO started, and one
(the upper tones about 5.35 GHz) within 50 ns.

.. figure:: gain_level.png

   Conversion gain against incident power at tt, transistors (`make linearity`).

.. figure:: channel_shape.png

   Conversion gain against offset from the LO, for LOs at 5.15, 5.2 and 5.35 GHz, transistors at
   tt (`make linearity`).

Low-gain setting
----------------

The LNA's cascode is eight equal segments on each side, each a pair of PMOS devices whose sources
join at the folding node. One device of a pair drains into the output tank and the other into vss.
With low_gain low all eight segments steer to the output. With low_gain high one segment steers to
the output and seven to vss, so the RF current into the mixers falls to an eighth. The input
device, the folding node's current and the output node's capacitance stay the same in both
settings, so the input match, the active power and the baseband's DC do not change, and a code
trimmed in one setting holds in the other. The two switched gate lines each have 1 pF to vdd and
are fed through transmission gates from a cascode diode of 210 uA, which takes back a line's
charge within a few ns. With en low every cascode gate is at vdd whatever low_gain is.

The specification's rows describe the high setting. The table gives the low setting over the
corners of the CI run that the README names, and the transistor runs of `make linearity` at tt on
the schematic netlists of commit 70d058d.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Figure
     - Conditions
     - Value
     - From
   * - Gain step, LNA current into the mixers, high over low
     - 5.2 GHz, AC, every corner
     - 16.7 to 17.4 dB
     - extracted
   * - Conversion gain, low setting
     - 5.205 GHz tone, every corner
     - 10.9 to 12.2 dB
     - model
   * - S11, low setting
     - worst from 5.15 to 5.35 GHz, every corner
     - -16.0 dB at most
     - extracted
   * - LNA noise figure, low setting
     - 5.2 GHz, with its mixer load, every corner
     - 12.2 to 14.9 dB
     - extracted
   * - Receiver noise figure, low setting
     - receiving, 5 MHz IF, every corner
     - 17.1 to 19.6 dB
     - model estimate
   * - Input P1dB, low setting
     - 5.205 GHz tone
     - -4.8 dBm (258 mV incident)
     - transistors, tt
   * - Input P1dB, low setting
     - the same tone, every corner
     - -7.2 to -4.6 dBm
     - model
   * - In-band IIP3 per tone, low setting
     - tones at 7.5 and 10 MHz above a 5.2 GHz LO, 56 to 160 mV per tone
     - products grow at 2.2 to 2.7 dB/dB, so no intercept. From the 56 mV level, +0.9 to +4.7 dBm
     - transistors, tt
   * - In-band IIP3 per tone, low setting
     - the same tones, every corner
     - +1.1 to +9.0 dBm
     - model
   * - LNA current after a change of setting
     - within 2% of its final amplitude, every corner
     - 13.5 ns at most
     - extracted
   * - Baseband settling after a change of setting
     - each channel's mean over an LO period within 1 mV of its final mean
     - one LO period after each edge
     - extracted, tt
   * - Offset while receiving, low setting
     - worse channel, code trimmed in the high setting, no mismatch
     - 0.18 mV
     - extracted, tt
   * - Offset sigma while receiving, low setting
     - worse channel, 1000 draws at each corner
     - 2.16 to 4.26 mV
     - model
   * - Power-down current, low_gain high
     - ff, 85 C
     - 4.50 uA
     - extracted

The low setting's P1dB is not bounded by the cascode's bias as first expected. Each segment
carries an eighth of the bias and of the signal, so the cascode cuts off on the troughs near 90 mV
incident in both settings, but the gain has fallen only 0.1 dB there. The 1 dB point lies where
the TIA's output swing runs out, which the step moves up by about 17 dB. The noise figure rises
because the output segment carries an eighth of the cascode's transconductance while most of its
own channel noise reaches the output.

Wake-up and trim
----------------

.. list-table::
   :header-rows: 1

   * - Step
     - Clock cycles of 100 ns
     - Action
   * - reset release
     - 2
     - en and bias_ok high, released through the two-flop synchroniser
   * - settling
     - 4
     - the bias, the LNA and the TIAs settle at mid-scale code
   * - decisions
     - 6
     - the DAC changes on the rising edge, the comparators are strobed on the falling edge, the
       bit is taken on the next rising edge
   * - final code
     - 1
     - the centring unit joins, ready rises

Ready rises 13 cycles after the first clock edge with en high, so within 1.4 us at any clock phase.
Once ready is high the clock gate of the trim logic closes, the comparators power down and the
codes hold until en falls. en low powers every block down and resets the logic at once, and
bias_ok low after a supply dip resets the logic too.

bias_ok senses the reference's current and not the supply level. With en high through a slow
supply ramp the search can finish before vdd reaches 1.08 V, where the TIAs and comparators do not
yet work. A 10 us ramp from 0 V fails this way, with the codes at full scale and an offset that
stays until en is cycled. This is why en rises only once vdd is in its range, or is taken low and
high again after that.

The LO must stay parked, with all four phases at vdd/2, from the rising edge of en until ready is
high. The search measures each channel's offset at the TIA's parked noise gain. An LO that starts
during the search would have the early bits decided at the parked gain and the late ones at the
running gain, and ready would still rise. The LO may start at any time after ready, and the
offset while receiving in the electrical characteristics is measured that way.

low_gain may change at any time while en is high, before or after ready, with the LO parked or
running. The search runs with the LO parked, where no RF current reaches the baseband, so it does
not see the setting. After a change while receiving, the LNA's current into the mixers is within
2% of its final amplitude in 13.5 ns at most, and each channel's mean output is within 1 mV of
its final mean after one LO period.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the CI run of commit 59282b3, and
the layouts from the GDS of the same build.

.. figure:: front_end.png

   Differential S11 and LNA noise figure at the four corners, from the sparam and noise benches.

.. figure:: model_gain.png

   Model conversion gain across the band with a 5 MHz IF, and against the IF, at the four corners.

.. figure:: wake_tt.png

   Wake-up and trim at tt: both differential outputs through the six decisions, with the 12 mV
   band shaded, and the strobes and ready.

.. figure:: chain_tt.png

   Conversion at tt: the 5 MHz outputs after the LO and the tone start at 2.0 us, with the
   200 ns gain window shaded.

.. figure:: receive_tt.png

   Offset while receiving at tt: each of the 16 samples' mean output with the LO parked after
   ready (grey) and with the LO running (black), against the model's 3 sigma band of the worse
   channel. The model leaves out the mixers' own offset (design review R25).

.. figure:: residual_model.png

   Offset before and after trim of the model's 1000 draws at tt.

Layout
------

The I channel's TIA, DAC and comparator are drawn in Magic, each by one script in ``layout/``. The
Q channel uses the same cells.

.. figure:: layout_tia.png

   TIA: the capacitor array above the device rows, with common-centroid input pairs.

.. figure:: layout_dac.png

   DAC: 72 interdigitated units with their dummy ring, beside the steering switches.

.. figure:: layout_comparator.png

   Comparator: the preamplifier pair above the latch, every differential wire mirrored about
   the cell's axis, the load resistors on either side.
