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
which runs `make test` on commit 59282b3 and ends SIGNOFF PASS on all seven configurations. Every
analog cell is drawn in Magic and simulated from its extraction with wiring capacitance: the bias,
the LNA core, and the mixer, TIA, DAC and comparator of both channels. The coils are SPICE models
outside the drawn core, and the logic's buffers stay schematics.
"Transistors" marks a transient of the whole receiver with the trim logic in d_cosim,
"small-signal" an AC or noise analysis of the LNA, the bias and both channels, and "model" the
Python model. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C)
and ff_cold (1.32 V, -20 C), with wcs passives at ss and bcs at ff. ff_hot is ff at 1.08 V and
85 C with bcs passives. Power-down current is taken at ff_cold with the temperature at 85 C.
signoff's own tables call the rows of the whole-receiver transients "met on the schematic", since
the logic's buffers in those decks are schematics, and every other row of the receiver "met".

| figure | limit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|
| conversion gain, lower of I and Q (dB) | at least 20 dB | 28.9 | 28.3 | 27.4 | 29.1 | transistors, extracted |
| conversion gain (dB) | at least 20 dB | 29.0 | 28.4 | 27.5 | 29.2 | model, extracted blocks |
| model less transistor conversion gain (dB) | at most 1 dB | 0.025 | 0.049 | 0.21 | 0.020 | model and transistors, extracted |
| the same for a lower-sideband tone at 5.19 GHz (dB) | at most 1 dB | 0.39 | 0.31 | 0.33 | 0.34 | model and transistors, extracted |
| input P1dB (dBm) | at least -27 dBm | -23.0 | -24.0 | -21.3 | -22.2 | model, extracted blocks |
| in-band IIP3 per tone (dBm) | at least -17 dBm | -7.8 | -12.4 | -13.4 | -4.7 | model, extracted blocks |
| mean output while converting, worse of I and Q (mV) | at most 12 mV | 0.16 | 0.21 | 0.19 | 0.17 | transistors, extracted |
| active power (mW) | at most 16 mW | 11.7 |  |  |  | transistors, extracted |
| LNA noise figure at 5.2 GHz (dB) | at most 5 dB | 2.92 | 3.83 | 3.20 | 2.25 | small-signal .noise, extracted |
| receiver noise figure while receiving, 5 MHz IF (dB) | | 4.41 | 5.53 | 4.66 | 3.63 | model estimate, extracted blocks |
| receiver noise figure while receiving, 312.5 kHz IF (dB) | | 5.08 | 6.04 | 5.12 | 4.39 | model estimate, extracted blocks |
| worst S11, 5.15 to 5.35 GHz (dB) | at most -8 dB | -27.2 | -19.3 | -17.8 | -18.1 | small-signal, extracted |
| residual offset after trim (mV) | at most 12 mV | 0.0037 | 0.010 | 0.013 | 0.0015 | transistors, extracted |
| offset before trim (mV) | reported | 3.03 | 3.00 | 2.06 | 3.13 | transistors, extracted |
| final code from the end of its range (LSB) | at least 1 LSB | 31 | 31 | 31 | 31 | transistors, extracted |
| enable to ready (us) | at most 2 us | 1.29 | 1.29 | 1.29 | 1.29 | transistors, extracted |
| power-down current, routed logic (uA) | at most 10 uA |  |  |  | 3.77 (85 C) | transistors, extracted |
| TIA differential phase margin (deg) | at least 45 deg | 65.0 | 64.0 | 61.4 | 64.9 | small-signal, extracted |
| TIA common-mode phase margin (deg) | at least 45 deg | 69.2 | 70.7 | 72.9 | 65.5 | small-signal, extracted |
| baseband bandwidth into 2 pF (MHz) | at least 10 MHz | 25.0 | 20.0 | 20.7 | 31.6 | small-signal, extracted |
| bias start-up to 2% (ns) | at most 300 ns | 106 | 131 | 136 | 85.0 | transistors, extracted |
| ready after a supply ramp with en high (us) | at most 2 us |  |  | 1.00 |  | transistors, extracted |
| residual offset after that ramp (mV) | at most 12 mV |  |  | 0.013 |  | transistors, extracted |
| output common mode after that ramp (V) | 0.3 to 0.4 V |  |  | 0.347 |  | transistors, extracted |

Without mismatch, the offset before trim is the systematic one of the DAC's mid-scale code and
the drawn cells, and the search leaves at most half a DAC step plus the drawn comparator's own
systematic offset. The mismatch rows run the wake bench's 16 fixed-seed samples, and the receive
and drift benches' own.

| condition | residual offset after trim (mV), at most 12 mV | enable to ready (us), at most 2 us |
|---|---|---|
| tt | 0.44 to 3.19 | 1.29 |
| ss_hot, ss_cold and ff_cold | 0.32 to 5.24 | 1.29 |
| ff_hot | 0.53 to 3.62 | 1.29 |

At tt the offset before trim of the 16 samples is 1.9 to 6.4 mV, and the final codes lie 30 or 31
LSB from the ends of the range. After a supply ramp at ff_hot the output common mode is 0.318 V,
against the project's row of at least 0.3 V. Between the times of the first and the last decision
the output at a fixed mid-scale code moves by at most 0.0007 mV over the 16 samples at ss_cold and
ff_cold (drift bench, row of at most 1 mV).

### Offset while receiving

The trim runs with the LO parked, where each TIA input sees the off mixer switches, about
400 kohm. Once the LO runs, the on switches and the other channel load the same inputs, so the
TIA's own input offset returns at a higher noise gain and also reaches the other channel. The
receive bench wakes and trims with the LO parked, starts the LO at 1.5 us with no tone, 0.2 us
after ready, and averages each channel's output from 1.55 to 1.57 us. Over its 16 samples at tt
the worse channel reads 0.26 to 8.80 mV against the 12 mV limit, and the change from the parked
residual is at most 8.04 mV. The TIA's input-referred offset is 0.31 mV sigma extracted (review
deck tia_offset, 16 samples at tt, `make review-runs` outside CI on the circuit of commit
8af23e8), against 1.22 mV with the previous TIA on the circuit of commit 1818ba9. The same runs
print the LO power that reaches the antenna and is delivered into the source: at most -92.2 dBm
differentially and -96.9 dBm in common mode, against the project's rows of -65 dBm.

The model predicts the offset while receiving from the running mixers' admittance matrix, the
TIAs' input offsets and the mixers' own offsets. A switch whose threshold is mismatched pumps part
of its channel charge from one baseband terminal to the other at each LO edge, so the mixers give
an offset of their own while the LO runs. The model takes it from 16 fixed-seed mismatch samples
of the LNA and both mixers at each corner, with each channel's baseband terminals held at one
voltage. Over its 1000 draws at tt the sigma while receiving is 2.92 mV on I and 3.83 mV on Q, of
which the mixers' own share is 2.37 and 3.34 mV, against 2.26 and 3.22 mV over the transistors'
16 samples: 19 % high on the worse channel and 29 % high on I. Without the mixers' offset the
model's worse channel was 1.89 mV, 41 % low. The share of draws with both channels within 12 mV
is 0.990 to 1.000 over the corners, lowest at ff_cold, where the mixers' own sigma is largest
(4.18 mV on Q).

### I/Q balance

The review bench balance runs the agreement bench's transistor conversion of the whole receiver
without its trim logic, with every cell drawn and extracted and both channels at mid-scale code,
for 8 mismatch samples at tt (`make review-runs`, outside CI, on the circuit of commit 916b16e).
Each sample's I and Q outputs are correlated with the 5 MHz tone over one IF period after 100 ns
of settling.

| figure | 8 samples at tt |
|---|---|
| conversion gain, I (dB) | 28.4 to 29.1 |
| conversion gain, Q (dB) | 28.4 to 29.2 |
| amplitude imbalance, Q over I (dB) | -0.020 to +0.071, sigma 0.029 |
| phase error from 90 degrees (deg) | -0.21 to +0.21, sigma 0.16 |

The LO phases in the benches are ideal, so these figures hold only the receiver's own imbalance,
from the mismatch of the drawn mixers, TIAs and LNA and from their wiring.

### Model and agreement

The model (`olarx/model.py`, bench `model`) takes its parameters from block runs that it makes at
each corner on the same netlists: the LNA's current into a short and its output impedance, the
running mixers' rf-side impedance on each sideband and their share of the current from a
transient of both mixers between the LNA's and the TIAs' impedances, the TIA's transimpedance and
noise, the DAC's levels, gm over Id of each matched device, the running mixers' baseband
admittance matrix and their own offsets, the drawn comparator's offset without mismatch, and the
two large-signal stages below. It draws 1000 seeded mismatch samples through the trim logic's own
search. At tt it gives a DAC step of 6.05 mV, a residual offset sigma of 1.66 mV and a yield of
1.000 against the 12 mV limit (the specification's stretch row asks for 0.99). The receiver noise
figure while receiving is 4.41 dB at a 5 MHz IF and 5.08 dB at 312.5 kHz at tt, against 3.54 dB
with the LO parked. `doc/datasheet.rst` describes the model and its curves.

The running mixers' coupling between the channels depends on the LNA's output impedance at the
LO. With the output tanks of 3 nH that impedance is inductive, 55 + j259 ohm at tt, and the
coupling is 0.05 of the diagonal term at tt. Tanks of 7 nH, resonant at the LO, made it 2.5 kohm
and real, and raised the coupling to 4.4 and the TIA's noise gain while receiving from 3.5 to 6.0
(model bench at tt outside CI, circuit of commit b3b147c), so the tanks stay at 3 nH.

The agreement bench runs the model's gain blocks again and a transistor conversion of the whole
receiver without its trim logic, both channels at mid-scale code. The run carries a 5.205 GHz and
a 5.19 GHz tone at an incident 2 mV each, 5 MHz above and 10 MHz below the 5.2 GHz LO, and the
model and the transistors share the 100 ns of settling after the LO starts and the 200 ns window.
The model is within 0.21 dB of the transistors on the upper sideband and within 0.39 dB on the
lower at every corner. Before the mixer block sensed the whole current into each TIA input, the
model read up to 0.70 dB high at ss_cold (`doc/failures.rst`). The planted feedback resistors at a
third of their length fail the model's gain row, which then reads 18.6 to 20.5 dB over the
corners, below 20 dB at two of the four, and the run caught it. The planted swap of the DAC's bit
4 steering pair leaves a residual of 65.5 to 100.0 mV, and the planted SAR that keeps a bit fails
1,780 checks of the logic bench.

### Large-signal behaviour

`make linearity` runs the whole receiver without its trim logic at tt, with every cell extracted,
outside CI. The runs recorded here were made on the circuit of commit 77d3a60, which later
commits leave as it is, and took 7.7 CPU hours.

| figure | transistors at tt | model, tt | model, every corner |
|---|---|---|---|
| input P1dB, 5.205 GHz tone (dBm) | -23.2 (30.9 mV incident) | -23.0 | -24.0 to -21.3 |
| in-band IIP3 per tone, 7.5 and 10 MHz IF (dBm) | -4.4 to -6.9 on two of four products, none for the receiver | -7.8 | -13.4 to -4.7 |
| second-order product at 10 mV per tone, 8 samples (dBc) | -55 to -76, no intercept | | |
| gain from -10 to +10 MHz, largest less smallest, LO at 5.2 GHz (dB) | 0.70 | 0.20 | 0.20 to 0.78 |
| the same about 5.15 and 5.35 GHz (dB) | 0.74 and 0.94 | 0.11 and 0.46 | |
| LO at the antenna, 16 samples (dBm) | at most -92.2 differential, -96.9 common mode | | |

The gain holds within 0.07 dB up to 20 mV incident and falls once the TIA's output reaches the
end of its swing. The channel clips hard, so the third-order products grow faster than three
times the input above a few mV. An intercept is taken only where a product grows at its own slope
within 0.3 dB/dB between two levels that are both less than 1 dB compressed, and otherwise the
product is reported at its level. At ngspice's default trtol of 7 the products at 5 mV per tone
are the solver's own error, with I and Q up to 19 dB apart, so the low levels run at trtol 1. The
mismatch samples of the second-order product ran at 10 and 20 mV per tone, where the products
grew by 23 to 42 dB for 6 dB more input, so they give no intercept. Without mismatch and at trtol
1 the IIP2 is +31.2 dBm. The channel's shape is the TIA's roll-off, symmetric about the LO within
0.04 dB at 5.2 GHz. The tilt of about 1.9 dB that the design review measured on the schematic LNA
and mixers is not there with every cell drawn. The model reads the channel flatter, since its
gain 10 MHz from the LO is 0.31 to 0.39 dB high.

![gain against incident power at tt](doc/gain_level.png)

![gain across the channel at tt](doc/channel_shape.png)

The plots are drawn by `olarx/linearity.py` from the runs of `make linearity`.

### Trim logic

The trim logic runs in Icarus against a channel model whose step, offset and comparator offset
come from the model at tt (`tests/logic/channel_model.svh`, written by `make channel-header`). The
five cases pass (power_up, en_pulse, residual, after_ready and the reset test), and the planted
SAR bit fault fails the logic bench. `flow/` runs the kit's stock OpenROAD flow on the logic and
times it in OpenSTA at the slow and fast corners with a 5% derate. In the CI run it routed with no
violation, with a worst setup slack of 7.615 ns and a worst hold slack of 0.133 ns. The sleep
bench simulates the routed netlist from the kit's standard-cell SPICE, once with clk running and
once with clk held, each from a supply ramp. The running clock adds 0.31 uA to the power-down current (the project's row
allows 0.5 uA), since every flop and the synchroniser's own gate sit behind clock gates that en
opens and ready closes.

The whole-circuit decks that run the trim logic in d_cosim set ngspice's trtol to 7 in place of
the 1 that its XSPICE devices impose, after a comparison with and without it that each deck
records. In the same run, with all six cells extracted, the chain deck took 740 to 819 s of ngspice
analysis time per corner, the wake deck 33 to 67 s per run over its 84 runs, the receive deck 159
to 226 s per sample, the agreement bench's conversion 496 to 565 s per corner, the model bench's
block runs 290 to 391 s per corner and the drift deck 7 to 11 s. The whole of `.ci/run` took
2,579 s of wall time and 16,187 s (270 CPU minutes) of user and system time, measured with
/usr/bin/time over the run. Both miss their bounds, 30 minutes on 8 cores and 200 CPU minutes,
which would let CI finish within 120 minutes on a 2-core machine. In the previous CI run, on
commit 916b16e, the same measure gave 1,798 s and 204 CPU minutes. A second run of `.ci/run` in a fresh clone with
an empty HOME, on commit c765800, which changes only how the model's large-signal stages take the
mixers' conversion, also ended SIGNOFF PASS on all seven configurations, in 2,128 s of wall time and
13,017 s (217 CPU minutes), still above both bounds. The figures of this README come from the
first run.

The receive deck now reads its mean over 20 ns in place of 50 ns, which moved no sample's mean by
more than 0.022 mV and cut its time points by about a third, and the comparator's offset search
strobes from 200 ns in place of 300 ns, with the same thresholds. The model bench's new block
runs (the mixers' 16 offset samples and the two large-signal stages) added about 200 s per corner,
and the planted feedback-resistor fault runs the whole model bench again at every corner, 642 s
of wall time at the end of the run. The largest part of the rise is in decks that did not change:
the wake deck took 3,680 s in all against about 2,450 s before, and the chain 3,133 s against
2,500 s, on the same circuit and netlists. The wake deck's run at tt without mismatch took 27.5 s
alone on the otherwise idle machine against 40.8 s in the CI run (signoff sim, outside CI, commit
bf49155), so on this machine a fully loaded run costs each process about half as much CPU time
again.
The largest items are the wake deck (61 CPU minutes), the chain (52), the receive deck (49), the
agreement bench (35) and the comparator's offset searches (about 32). The bounds stay open as an
entry of `signoff/pending`.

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

Every analog cell has a configuration of its own (signoff/bias.toml, lna.toml, mixer.toml, tia.toml,
dac.toml and comparator.toml), which checks it in the kit's DRC deck and by LVS against its
schematic and holds its one row on the extracted cell at five corners. In the same CI run each
ended SIGNOFF PASS. Magic extracts every drawn finger as a transistor of its own.
`olarx/fingers.py` writes each device's parallel fingers back as m copies of one finger, which
LVS matches and which keeps the extraction's figures, and drops every dummy whose drain, gate and
source are one net, as LVS does. Magic gives such a dummy the whole diffusion of its net, which its
neighbours already carry, and in the bias that doubled junction left the power-down operating
point at nan (`doc/failures.rst`). Every configuration simulates these merged netlists. The
kit draws width and length mismatch once for a device of m copies, and the draws follow the
devices' order in the netlist. Dropping the DAC's dummy ring therefore gave every later device
other draws, and the DAC's smallest step over its 16 samples moved from 0.64 to 0.67 LSB (CI run
of commit 8af23e8) to 0.77 to 0.99 LSB with the same layout.

| cell | area (um2) | wiring capacitance (fF) | row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| bias | 12,575 | 419 | start-up to 2%, at most 300 ns | 106 | 131 | 137 | 84.8 | 88.5 |
| lna | 19,756 | 595 | noise figure with coils and mixer load, at most 5 dB | 2.94 | 3.90 | 3.32 | 2.25 | 3.11 |
| mixer | 503 | 149 | switch on-resistance, LO high, at most 80 ohm | 33.9 | 58.4 | 64.6 | 22.9 | 38.0 |
| tia | 35,146 | 1,505 | loop margin, at least 45 deg | 65.3 | 64.3 | 61.7 | 65.1 | 62.1 |
| dac | 4,755 | 358 | smallest step, at least 0.5 LSB, 16 samples | 0.77 | 0.77 | 0.79 | 0.79 | 0.78 |
| comparator | 6,334 | 394 | worst offset, at most 6 mV, 16 samples | 1.63 | 1.88 | 3.13 | 1.63 | 1.63 |
| comparator | | | offset without mismatch, at most 0.5 mV | 0.125 | 0.125 | 0.125 | 0.125 | 0.125 |

The wiring capacitance is signoff's sum over the extracted cell. The receiver holds one bias, one
LNA core and two each of the mixer, TIA, DAC and comparator, 125,807 um2 of drawn cells in all
before they are assembled. The LNA core's two halves are mirrored about its axis, each input
device in 32 fingers of 4 um with its gate fed from the outer side and its source strapped wide
to the degeneration pin on TopMetal1, and its cascode of 48 fingers beside it. In the cascode the
strips between the fold strips alternate between the drain and vss, so that every fold strip has
one output finger and one dump finger beside it. The drain to fold capacitance of 29 fF a side
bypasses the dump fingers in the low setting, and the gain step at tt is 17.1 dB with the extracted
cells against 18.0 dB with the schematics. The low_gain logic, the bias legs and the two gate line
capacitors sit above the output and input capacitors. Its RF and coil
pins are on TopMetal1, where the coils join them one level up (`spice/lna_coils.spice`). The
mixer's four switches form one row of 44 fingers in four segments whose centroids all lie on the
cell's axis, with the rf and baseband tracks nested below the row and the LO tracks above it, so
that each LO line loads rfp and rfn alike (0.43 and 0.44 fF) and both mixers of the receiver see
the same wiring. The drawn mixer's gate load is 119 to 130 fF per LO phase over the corners
(switch bench, printed without a row), against about 100 fF in the plan. The switches alone give
88 to 104 fF (the same bench on the schematic, outside CI, on the mixer of commit 916b16e), so the
LO lines add 25 to 31 fF. The bias's core pair and mirrors are common-centroid with dummy fingers, its
resistors form one group of 1 um units with dummies at each row's ends, and each output mirror
sits above the pin of the block that it feeds. The TIA's input pair is 480 um by 1 um and its
first-stage loads 20 um by 2.5 um, so that its input-referred offset is small against the noise
gain that the running mixers give it. The comparator's two halves are wired as mirror images, so
that it has no systematic offset (the design review's R22). Its offset bench finds the threshold
to 0.25 mV by a six-step search over 8 mV either side, so 0.125 mV is its floor and a reading of
0.125 mV means less than 0.25 mV. A planted missing contact in the DAC's layout script fails its
LVS, and the run caught it.

Every layout script sources `layout/draw.tcl`, which holds the procedures that draw rectangles,
pins, taps and rings, make the kit's devices and write the GDS with the rppd EXTBlock markers.
Each script keeps its own placement and wiring.

![LNA core layout](doc/layout_lna.png)

![mixer layout](doc/layout_mixer.png)

![bias layout](doc/layout_bias.png)

![TIA layout](doc/layout_tia.png)

![DAC layout](doc/layout_dac.png)

![comparator layout](doc/layout_comparator.png)

The pictures are drawn by `doc/layout_png.py` from the GDS that `make layout` writes. The TIA's
capacitor array sits above its device rows, the DAC's 72 units and their dummy ring on the left of
its steering switches, and the comparator's preamplifier pair above its latch, which is mirrored
about the cell's axis with its load resistors on either side.

Runs at the crossings of the specification's ranges (slow and cold, fast and hot at the low
supply, passives against transistors) are in `doc/crossings.rst`, made by `make crossings`
outside CI. They were made before the LNA core, the mixer and the bias were drawn and have not
been run again since.

## Setting up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim code model and
Icarus Verilog's libvvp, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts
under `$FLOW_HOME` (by default /opt/orfs/flow) with Yosys, OpenROAD and OpenSTA, Python 3 with pip, and `signoff`, the
project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.

```
make          # installs the Python packages, builds the netlists, the layouts and the logic, runs the chain at tt
make test     # the whole of CI: install, build, pytest, signoff run on every configuration, the pending list
make crossings  # each block's shortest bench at the crossings of the specification's ranges
make plots    # the datasheet's curves, layouts and table from the last signoff run
make channel-header  # the logic's channel model from the model bench at tt
```

The build places and routes the trim logic through the kit's stock flow, which takes about a
minute, extracts the six drawn cells and merges their fingers.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which `make
test` prints. Every row of the specification is met and every cell is drawn. The list holds one
entry of the project's own, CI's time against its bounds. The design review table is in `doc/design_review.rst`, and the design failures met
so far are in `doc/failures.rst`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, lna (the LNA core), mixer, tia, dac, comparator |
| spice/ | the channel, the top level, the coil model, the LNA core with its coils and the d_cosim view of the trim logic |
| rtl/ | the trim logic in SystemVerilog |
| benches/ | ngspice decks, one per bench, and the model's block decks in benches/model/ |
| olarx/ | Python measurements that the benches' post scripts run, the model and its block runs, the finger merge |
| flow/ | the trim logic's settings for the kit's stock OpenROAD flow, its timing, and the routed netlist's SPICE |
| doc/ | the datasheet, the design review, the design failures, the crossings and the plots' scripts |
| tests/ | pytest tests, Icarus cases of the logic, planted faults |
| layout/ | one Magic script for each drawn cell, and draw.tcl, the drawing procedures that they source |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
