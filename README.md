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
which runs `make test` on commit 1599911, and ends SIGNOFF PASS on all four configurations. The I and Q channels' TIA, DAC and comparator are drawn
in Magic and simulated from their extraction with wiring capacitance. The LNA, the mixers, the
bias and the logic's buffers stay schematics. "Transistors" marks a transient of the whole
receiver with the trim logic in d_cosim, "small-signal" an AC or noise analysis of the LNA, the
bias and both channels, and "model" the Python model. The corners are tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with wcs passives at ss and
bcs at ff. ff_hot is ff at 1.08 V and 85 C with bcs passives. Power-down current is taken at
ff_cold with the temperature at 85 C. signoff's own tables call every row of the receiver's
configuration "met on the schematic", since it is of kind models; its notes list the cells that
it simulated from schematics.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|
| conversion gain, lower of I and Q (dB) | at least 20 dB | 27.9 | 26.7 | 25.9 | 28.5 | transistors |
| conversion gain (dB) | at least 20 dB | 28.0 | 27.0 | 26.3 | 28.5 | model |
| model less transistor conversion gain (dB) | at most 1 dB | 0.27 | 0.33 | 0.47 | 0.16 | model and transistors |
| active power (mW) | at most 16 mW | 11.8 |  |  |  | transistors |
| LNA noise figure at 5.2 GHz (dB) | at most 5 dB | 2.91 | 3.90 | 3.27 | 2.24 | small-signal, .noise |
| worst S11, 5.15 to 5.35 GHz (dB) | at most -8 dB | -24.5 | -20.0 | -18.4 | -16.9 | small-signal |
| residual offset after trim (mV) | at most 12 mV | 0.0033 | 0.0096 | 4.10 | 0.0013 | transistors |
| offset before trim (mV) | reported | 3.09 | 3.03 | 2.11 | 3.20 | transistors |
| final code from the end of its range (LSB) | at least 1 LSB | 31 | 31 | 31 | 31 | transistors |
| enable to ready (us) | at most 2 us | 1.29 | 1.29 | 1.29 | 1.29 | transistors |
| power-down current, routed logic (uA) | at most 10 uA |  |  |  | 3.86 (85 C) | transistors |
| TIA differential phase margin (deg) | at least 45 deg | 70.1 | 69.5 | 66.3 | 70.6 | small-signal |
| TIA common-mode phase margin (deg) | at least 45 deg | 70.8 | 74.6 | 73.5 | 65.6 | small-signal |
| baseband bandwidth into 2 pF (MHz) | at least 10 MHz | 24.7 | 19.9 | 21.1 | 30.4 | small-signal |
| bias start-up to 2% (ns) | at most 300 ns | 88.2 | 103 | 111 | 72.4 | transistors |
| ready after a supply ramp with en high (us) | at most 2 us |  |  | 1.00 |  | transistors |
| residual offset after that ramp (mV) | at most 12 mV |  |  | 4.10 |  | transistors |
| output common mode after that ramp (V) | 0.3 to 0.4 V |  |  | 0.328 |  | transistors |

Without mismatch, the offset before trim is the systematic one of the DAC's mid-scale code and
the drawn cells, and the search leaves at most half a DAC step plus the drawn comparator's own
systematic offset. The mismatch rows run the wake bench's 16 fixed-seed samples.

| condition | residual offset after trim (mV), at most 12 mV | enable to ready (us), at most 2 us |
|---|---|---|
| tt | 0.85 to 4.12 | 1.29 |
| ss_hot, ss_cold and ff_cold | 0.44 to 6.24 | 1.29 |
| ff_hot | 0.30 to 4.90 | 1.29 |

At tt the offset before trim of the 16 samples is 1.0 to 7.7 mV, and the final codes lie 30 or 31
LSB from the ends of the range. After a supply ramp at ff_hot the output common mode is 0.321 V,
against the project's row of at least 0.3 V.

### Model and agreement

The model (`olarx/model.py`, bench `model`) takes its parameters from block runs that it makes at
each corner on the same netlists: the LNA's current into a short and its output impedance, the
switching mixers' share of that current from a transient of both mixers between the LNA's and the
TIAs' impedances, the TIA's transimpedance and noise, the DAC's levels, and gm over Id of each
matched device. It draws 1000 seeded mismatch samples through the trim logic's own search. At tt
it gives a noise figure of 3.87 dB (double sideband, LNA and TIA), a DAC step of 6.03 mV, a
residual offset sigma of 1.78 mV and a yield of 1.000 against the 12 mV limit (the specification's
stretch row asks for 0.99). `doc/datasheet.rst` describes the model and its curves.

The agreement bench runs the model's block runs again and a transistor conversion of the whole
receiver without its trim logic, both channels at mid-scale code. The model and the transistors
share the tone (5.205 GHz at an incident 2 mV, LO at 5.2 GHz with the benches' tanh edges), the
100 ns of settling after the LO starts and the 200 ns window of one IF period. The planted
feedback resistors at a third of their length fail the model's gain row, which then reads 17.7 to
19.96 dB over the corners, and the run caught it. The planted swap of the DAC's bit 4 steering pair
leaves a residual of 65 to 100 mV, and the planted SAR that keeps a bit fails 1,778 checks of the
logic bench.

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

In the same run the chain deck took 1,226 to 1,285 s of ngspice analysis time per corner, 1,226 s
at tt for 95,759 time points, on a machine that ran eight ngspice processes on its 8 cores for most
of the run. A run of the chain alone at tt on the same netlists, outside CI, took 949 s. The whole
of `.ci/run` took 1,450 s.

![wake-up and trim at tt](doc/wake_tt.png)

![conversion at tt](doc/chain_tt.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the runs at tt of the same CI run. The
upper one shows both differential outputs through the six decisions, with the 12 mV band shaded,
and the lower one the strobes and ready. The second shows the 5 MHz outputs after the LO and the
tone start at 2.0 us, with the 200 ns gain window shaded. The datasheet, `doc/datasheet.rst`, holds
the electrical characteristics over every corner and sample and the other curves.

## Drawn cells

Each drawn cell has a configuration of its own (signoff/tia.toml, dac.toml and comparator.toml),
which checks it in the kit's DRC deck and by LVS against its schematic and holds its one row on
the extracted cell at five corners. In the same CI run each ended SIGNOFF PASS. Magic extracts
every drawn finger as a transistor of its own. `olarx/fingers.py` writes each device's parallel
fingers back as m copies of one finger, which LVS matches and which keeps the extraction's figures
(the TIA's loop margins at tt in this CI run, 70.097 and 70.822 degrees, equal those of the
unmerged extraction in runs outside CI) while the chain at tt ran 2.7 times faster alone, outside
CI. Every configuration simulates these merged netlists. The kit draws width and length
mismatch once for a device of m copies, where it drew them for each finger, which is the likely
cause that the merged DAC's smallest step over the 16 samples reads 0.64 to 0.67 LSB, against 0.89
to 0.91 LSB finger by finger in the CI run of commit 6eb17e7.

| cell | area (um2) | wiring capacitance (fF) | row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| tia | 29,100 | 1,137 | loop margin, at least 45 deg | 70.2 | 69.7 | 66.5 | 65.7 | 69.1 |
| dac | 4,755 | 358 | smallest step, at least 0.5 LSB, 16 samples | 0.65 | 0.66 | 0.67 | 0.64 | 0.67 |
| comparator | 5,338 | 303 | worst offset, at most 6 mV, 16 samples | 1.88 | 2.88 | 4.38 | 1.88 | 2.13 |

The drawn comparator decides 1 mV beyond its threshold in 5.5 to 12.8 ns over the corners and
samples, within the 50 ns strobe. Its offset bench finds the threshold to 0.25 mV by a six-step
search over 8 mV either side. A planted missing contact in the DAC's layout script fails its LVS,
and the run caught it.

![TIA layout](doc/layout_tia.png)

![DAC layout](doc/layout_dac.png)

![comparator layout](doc/layout_comparator.png)

The pictures are drawn by `doc/layout_png.py` from the GDS that `make layout` writes. The TIA's
capacitor array sits above its device rows, the DAC's 72 units and their dummy ring on the left of
its steering switches, and the comparator's preamplifier pair below its latch, which is mirrored
about the cell's axis.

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
minute, extracts the three drawn cells and merges their fingers.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which `make
test` prints. The list is empty. The design review table is in `doc/design_review.rst`, and the design failures met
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
| layout/ | one Magic script for each drawn cell: tia, dac, comparator |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
