# olarx

olarx is a 5.2 GHz direct-conversion receiver front end for a duty-cycled WLAN radio, in IHP
SG13G2. It takes a 100 ohm differential antenna port from 5.15 to 5.35 GHz to differential I and Q
baseband outputs, with 20 dB of conversion gain or more. At every enable it nulls its own
DC-coupled baseband offset with a successive-approximation search and raises ready within 2 us.

The LNA is an inductively degenerated NMOS differential pair with a folded PMOS cascode, so that
only one device stands between the rails at 1.08 V. It drives two double-balanced passive
current-mode mixers, whose baseband currents flow into two-stage Miller transimpedance amplifiers.
A 6-bit sign-steered PMOS current DAC sits between each amplifier's inputs, a preamplified
StrongARM comparator reads each output, and a constant-gm reference biases every block. The trim
logic is synthesisable SystemVerilog, simulated with the analog blocks in ngspice through d_cosim
and Icarus Verilog, and placed and routed by the kit's stock OpenROAD flow. A Python model of
gain, noise and offsets, fed by block runs at each corner, carries the 1000-draw offset yield. The
datasheet is `doc/datasheet.rst`.

```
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
```

## Results

Every figure below comes from one CI run, `bash .ci/run` in a fresh clone with an empty HOME,
which runs `make test` on commit 8af23e8 and ends SIGNOFF PASS on all four configurations. The I
and Q channels' TIA, DAC and comparator are drawn in Magic and simulated from their extraction
with wiring capacitance. The LNA, the mixers, the bias and the logic's buffers stay schematics.
"Transistors" marks a transient of the whole receiver with the trim logic in d_cosim,
"small-signal" an AC or noise analysis of the LNA, the bias and both channels, and "model" the
Python model. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C)
and ff_cold (1.32 V, -20 C), with wcs passives at ss and bcs at ff. ff_hot is ff at 1.08 V and
85 C with bcs passives. Power-down current is taken at ff_cold with the temperature at 85 C.
signoff's own tables call every row of the receiver's configuration "met on the schematic", since
it is of kind models; its notes list the cells that it simulated from schematics.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|
| conversion gain, lower of I and Q (dB) | at least 20 dB | 27.8 | 26.8 | 25.5 | 28.4 | transistors |
| conversion gain (dB) | at least 20 dB | 28.2 | 27.4 | 26.2 | 28.7 | model |
| model less transistor conversion gain (dB) | at most 1 dB | 0.38 | 0.56 | 0.76 | 0.27 | model and transistors |
| mean output while converting, worse of I and Q (mV) | at most 12 mV | 0.23 | 0.04 | 0.05 | 0.10 | transistors |
| active power (mW) | at most 16 mW | 11.7 |  |  |  | transistors |
| LNA noise figure at 5.2 GHz (dB) | at most 5 dB | 2.93 | 3.91 | 3.37 | 2.25 | small-signal, .noise |
| receiver noise figure while receiving, 5 MHz IF (dB) | | 5.44 | 7.00 | 6.21 | 4.20 | model estimate |
| receiver noise figure while receiving, 312.5 kHz IF (dB) | | 6.21 | 7.59 | 6.82 | 5.06 | model estimate |
| worst S11, 5.15 to 5.35 GHz (dB) | at most -8 dB | -24.5 | -20.0 | -18.3 | -16.9 | small-signal |
| residual offset after trim (mV) | at most 12 mV | 0.0038 | 0.010 | 0.013 | 0.0015 | transistors |
| offset before trim (mV) | reported | 3.05 | 3.02 | 2.07 | 3.14 | transistors |
| final code from the end of its range (LSB) | at least 1 LSB | 31 | 31 | 31 | 31 | transistors |
| enable to ready (us) | at most 2 us | 1.29 | 1.29 | 1.29 | 1.29 | transistors |
| power-down current, routed logic (uA) | at most 10 uA |  |  |  | 3.87 (85 C) | transistors |
| TIA differential phase margin (deg) | at least 45 deg | 65.3 | 64.3 | 61.7 | 65.1 | small-signal |
| TIA common-mode phase margin (deg) | at least 45 deg | 69.2 | 70.6 | 72.9 | 65.5 | small-signal |
| baseband bandwidth into 2 pF (MHz) | at least 10 MHz | 25.0 | 20.0 | 20.8 | 31.6 | small-signal |
| bias start-up to 2% (ns) | at most 300 ns | 88.6 | 103 | 111 | 72.8 | transistors |
| ready after a supply ramp with en high (us) | at most 2 us |  |  | 1.00 |  | transistors |
| residual offset after that ramp (mV) | at most 12 mV |  |  | 0.013 |  | transistors |
| output common mode after that ramp (V) | 0.3 to 0.4 V |  |  | 0.348 |  | transistors |

Without mismatch, the offset before trim is the systematic one of the DAC's mid-scale code and
the drawn cells, and the search leaves at most half a DAC step plus the drawn comparator's own
systematic offset. The mismatch rows run the wake bench's 16 fixed-seed samples, and the receive
and drift benches' own.

| condition | residual offset after trim (mV), at most 12 mV | enable to ready (us), at most 2 us |
|---|---|---|
| tt | 0.39 to 3.86 | 1.29 |
| ss_hot, ss_cold and ff_cold | 0.32 to 5.91 | 1.29 |
| ff_hot | 0.33 to 5.12 | 1.29 |

At tt the offset before trim of the 16 samples is 1.5 to 6.8 mV, and the final codes lie 30 or 31
LSB from the ends of the range. After a supply ramp at ff_hot the output common mode is 0.318 V,
against the project's row of at least 0.3 V. Between the times of the first and the last decision
the output at a fixed mid-scale code moves by at most 0.0004 mV over the 16 samples at ss_cold and
ff_cold (drift bench, row of at most 1 mV).

### Offset while receiving

The trim runs with the LO parked, where each TIA input sees the off mixer switches, about
400 kohm. Once the LO runs, the on switches and the other channel load the same inputs, so the
TIA's own input offset returns at a higher noise gain and also reaches the other channel. The
receive bench wakes and trims with the LO parked, starts the LO at 1.5 us with no tone, 0.2 us
after ready, and averages each channel's output from 1.55 to 1.60 us. Over its 16 samples at tt
the worse channel reads 1.38 to 7.15 mV against the 12 mV limit, and the change from the parked
residual is 0.36 to 6.63 mV. The TIA's input-referred offset is 0.31 mV sigma extracted (review
deck tia_offset, 16 samples at tt, `make review-runs` outside CI on the circuit of commit
8af23e8), against 1.22 mV with the previous TIA on the circuit of commit 1818ba9.

The model predicts the offset while receiving from the running mixers' admittance matrix and
the TIAs' input offsets. Over its 1000 draws at tt the worse channel's sigma while receiving is 2.10 mV, and the
median spread of 16 draws is -3.42 to +3.73 mV. Every draw stays within 12 mV at every corner
(receive_yield 1.000), with sigmas of 1.76 to 2.20 mV. The transistors spread wider, with a
sigma of 2.96 mV on I and 2.86 mV on Q over their 16 samples, since the mixers' own switches add an
offset while the LO runs that the model leaves out.
The review deck mixer_dc, which holds the mixers' baseband terminals at the TIA's input common mode
with the LO running, puts that offset at 2.18 mV sigma on the I output and 1.41 mV on the Q output
over 16 samples at tt (`make review-runs`, outside CI, on the circuit of commit 8af23e8). The
design review lists it as R25, still open.

### Model and agreement

The model (`olarx/model.py`, bench `model`) takes its parameters from block runs that it makes at
each corner on the same netlists: the LNA's current into a short and its output impedance, the
switching mixers' share of that current from a transient of both mixers between the LNA's and the
TIAs' impedances, the TIA's transimpedance and noise, the DAC's levels, gm over Id of each matched
device, the running mixers' baseband admittance matrix, and the drawn comparator's offset without
mismatch. It draws 1000 seeded mismatch samples through the trim logic's own search. At tt it gives
a DAC step of 6.08 mV, a residual offset sigma of 1.66 mV and a yield of 1.000 against the 12 mV
limit (the specification's stretch row asks for 0.99). The receiver noise figure while receiving
is 5.44 dB at a 5 MHz IF and 6.21 dB at 312.5 kHz at tt, against 3.66 dB with the LO parked, which
the model reported before. `doc/datasheet.rst` describes the model and its curves.

The agreement bench runs the model's block runs again and a transistor conversion of the whole
receiver without its trim logic, both channels at mid-scale code. The model and the transistors
share the tone (5.205 GHz at an incident 2 mV, LO at 5.2 GHz with the benches' tanh edges), the
100 ns of settling after the LO starts and the 200 ns window of one IF period. Against the CI
run of commit 1599911, the resized TIA took the transistors' gain at ss_cold from 25.9 to 25.5 dB
and the model's from 26.3 to 26.2 dB, so the worst agreement moved from 0.47 to 0.76 dB, within
the 1 dB row. The model does not follow that loss, which was not traced further. The planted feedback resistors at
a third of their length fail the model's gain row, which then reads 17.5 to 20.1 dB over the corners,
below 20 dB at three of the four, and the run caught it. The planted swap of the DAC's bit 4 steering pair leaves a residual of
65.9 to 100.4 mV, and the planted SAR that keeps a bit fails 1,778 checks of the logic bench.

### Trim logic

The trim logic runs in Icarus against a channel model whose step, offset and comparator offset
come from the model at tt (`tests/logic/channel_model.svh`, written by `make channel-header`). The
five cases pass (power_up, en_pulse, residual, after_ready and the reset test), and the planted
SAR bit fault fails the logic bench. `flow/` runs the kit's stock OpenROAD flow on the logic and
times it in OpenSTA at the slow and fast corners with a 5% derate. In the CI run it routed with no
violation, with a worst setup slack of 7.615 ns and a worst hold slack of 0.133 ns. The sleep
bench simulates the routed netlist from the kit's standard-cell SPICE, once with clk running and
once with clk held. The running clock adds 0.31 uA to the power-down current (the project's row
allows 0.5 uA), since every flop and the synchroniser's own gate sit behind clock gates that en
opens and ready closes.

The whole-circuit decks that run the trim logic in d_cosim set ngspice's trtol to 7 in place of
the 1 that its XSPICE devices impose, after a comparison with and without it that each deck
records. In the same run the chain deck took 625 to 690 s of ngspice analysis time per corner, the
wake deck 20 to 50 s per run over its 84 runs, the receive deck 177 to 214 s per sample and the
drift deck 5 to 9 s, on a machine that ran eight ngspice processes on its 8 cores for most of the
run. The whole of `.ci/run` took 1,674 s. A later run on commit 344988e, whose circuit and
figures are the same, took 1,779 s, so CI keeps little room under its 30 minutes.

![wake-up and trim at tt](doc/wake_tt.png)

![conversion at tt](doc/chain_tt.png)

![offset while receiving at tt](doc/receive_tt.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the runs at tt of the same CI run. The
upper one shows both differential outputs through the six decisions, with the 12 mV band shaded,
and the lower one the strobes and ready. The second shows the 5 MHz outputs after the LO and the
tone start at 2.0 us, with the 200 ns gain window shaded. The third shows each receive sample's
mean output with the LO parked and running, against the model's 3 sigma band. The datasheet, `doc/datasheet.rst`, holds
the electrical characteristics over every corner and sample and the other curves.

## Drawn cells

Each drawn cell has a configuration of its own (signoff/tia.toml, dac.toml and comparator.toml),
which checks it in the kit's DRC deck and by LVS against its schematic and holds its one row on
the extracted cell at five corners. In the same CI run each ended SIGNOFF PASS. Magic extracts
every drawn finger as a transistor of its own. `olarx/fingers.py` writes each device's parallel
fingers back as m copies of one finger, which LVS matches and which keeps the extraction's figures
(in the CI run of commit 1599911 the TIA's loop margins at tt, 70.097 and 70.822 degrees, equalled
those of the unmerged extraction in runs outside CI) while the chain at tt ran 2.7 times faster
alone, outside CI. Every configuration simulates these merged netlists. The kit draws width and length
mismatch once for a device of m copies, where it drew them for each finger, which is the likely
cause that the merged DAC's smallest step over the 16 samples reads 0.64 to 0.67 LSB, against 0.89
to 0.91 LSB finger by finger in the CI run of commit 6eb17e7.

| cell | area (um2) | wiring capacitance (fF) | row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| tia | 35,146 | 1,505 | loop margin, at least 45 deg | 65.4 | 64.5 | 61.9 | 65.2 | 62.2 |
| dac | 4,755 | 358 | smallest step, at least 0.5 LSB, 16 samples | 0.65 | 0.66 | 0.67 | 0.64 | 0.67 |
| comparator | 6,334 | 394 | worst offset, at most 6 mV, 16 samples | 2.13 | 2.88 | 3.13 | 2.13 | 2.38 |
| comparator | | | offset without mismatch, at most 0.5 mV | 0.125 | 0.125 | 0.125 | 0.125 | 0.125 |

The wiring capacitance is signoff's sum over the extracted cell. The TIA's input pair is 480 um by
1 um and its first-stage loads 20 um by 2.5 um, so that its input-referred offset is small against
the noise gain that the running mixers give it. The comparator's two halves are wired as mirror
images, so that it has no systematic offset (the design review's R22). The drawn comparator
decides 1 mV beyond its threshold in 5.9 to 13.9 ns over the corners and samples, within the
50 ns strobe. Its offset bench finds the threshold to 0.25 mV by a six-step search over 8 mV
either side, so 0.125 mV is its floor and a reading of 0.125 mV means less than 0.25 mV. A planted
missing contact in the DAC's layout script fails its LVS, and the run caught it.

![TIA layout](doc/layout_tia.png)

![DAC layout](doc/layout_dac.png)

![comparator layout](doc/layout_comparator.png)

The pictures are drawn by `doc/layout_png.py` from the GDS that `make layout` writes. The TIA's
capacitor array sits above its device rows, the DAC's 72 units and their dummy ring on the left of
its steering switches, and the comparator's preamplifier pair above its latch, which is mirrored
about the cell's axis with its load resistors on either side.

Runs at the crossings of the specification's ranges (slow and cold, fast and hot at the low
supply, passives against transistors) are in `doc/crossings.rst`, made by `make crossings`
outside CI.

## Setting up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim code model and
Icarus Verilog's libvvp, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts
under `$FLOW_HOME` with Yosys, OpenROAD and OpenSTA, Python 3 with pip, and `signoff`, the
project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.

```
make          # installs the Python packages, builds the netlists, the layouts and the logic, runs the chain at tt
make test     # the whole of CI: install, build, pytest, signoff run on every configuration, the pending list
make crossings  # each block's shortest bench at the crossings of the specification's ranges
make plots    # the datasheet's curves, layouts and table from the last signoff run
make channel-header  # the logic's channel model from the model bench at tt
```

The build places and routes the trim logic through the kit's stock flow, which takes about a
minute, extracts the four drawn cells and merges their fingers.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which `make
test` prints. Every row of the specification is met. The list holds the LNA core and the
mixer, which are not drawn yet, and whose locked limits files are in signoff/ without a
configuration. The design review table is in `doc/design_review.rst`, and the design failures met
so far are in `doc/failures.rst`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, lna, mixer, tia, dac, comparator, and the coil symbol |
| spice/ | the channel, the top level, the coil model and the d_cosim view of the trim logic |
| rtl/ | the trim logic in SystemVerilog |
| benches/ | ngspice decks, one per bench, and the model's block decks in benches/model/ |
| olarx/ | Python measurements that the benches' post scripts run, the model and its block runs, the finger merge |
| flow/ | the trim logic's settings for the kit's stock OpenROAD flow, its timing, and the routed netlist's SPICE |
| doc/ | the datasheet, the design review, the design failures, the crossings and the plots' scripts |
| tests/ | pytest tests, Icarus cases of the logic, planted faults |
| layout/ | one Magic script for each drawn cell: tia, dac, comparator, bias |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
