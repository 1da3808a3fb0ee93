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
which runs `make test` on commit 86691e5 and ends SIGNOFF PASS on all seven configurations. Every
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
| conversion gain, lower of I and Q (dB) | at least 20 dB | 29.1 | 28.4 | 27.4 | 29.4 | transistors, extracted |
| conversion gain (dB) | at least 20 dB | 29.2 | 28.5 | 27.5 | 29.4 | model, extracted blocks |
| model less transistor conversion gain (dB) | at most 1 dB | 0.038 | 0.037 | 0.21 | 0.0079 | model and transistors, extracted |
| the same for a lower-sideband tone at 5.19 GHz (dB) | at most 1 dB | 0.43 | 0.39 | 0.43 | 0.36 | model and transistors, extracted |
| input P1dB (dBm) | at least -27 dBm | -23.2 | -24.1 | -21.3 | -22.6 | model, extracted blocks |
| in-band IIP3 per tone (dBm) | at least -17 dBm | -8.1 | -12.5 | -13.3 | -5.0 | model, extracted blocks |
| mean output while converting, worse of I and Q (mV) | at most 12 mV | 0.096 | 0.19 | 0.13 | 0.14 | transistors, extracted |
| active power (mW) | at most 16 mW | 13.0 |  |  |  | transistors, extracted |
| LNA noise figure at 5.2 GHz (dB) | at most 5 dB | 2.97 | 3.89 | 3.26 | 2.29 | small-signal .noise, extracted |
| receiver noise figure while receiving, 5 MHz IF (dB) |  | 4.48 | 5.62 | 4.76 | 3.69 | model estimate, extracted blocks |
| receiver noise figure while receiving, 312.5 kHz IF (dB) |  | 5.14 | 6.13 | 5.24 | 4.44 | model estimate, extracted blocks |
| worst S11, 5.15 to 5.35 GHz (dB) | at most -8 dB | -24.0 | -20.6 | -19.1 | -16.4 | small-signal, extracted |
| residual offset after trim (mV) | at most 12 mV | 0.0037 | 0.010 | 0.013 | 0.0015 | transistors, extracted |
| offset before trim (mV) | reported | 3.03 | 3.00 | 2.06 | 3.13 | transistors, extracted |
| final code from the end of its range (LSB) | at least 1 LSB | 31 | 31 | 31 | 31 | transistors, extracted |
| enable to ready (us) | at most 2 us | 1.29 | 1.29 | 1.29 | 1.29 | transistors, extracted |
| power-down current, routed logic (uA) | at most 10 uA |  |  |  | 4.50 (85 C) | transistors, extracted |
| TIA differential phase margin (deg) | at least 45 deg | 65.0 | 64.0 | 61.4 | 64.9 | small-signal, extracted |
| TIA common-mode phase margin (deg) | at least 45 deg | 69.2 | 70.7 | 72.9 | 65.5 | small-signal, extracted |
| baseband bandwidth into 2 pF (MHz) | at least 10 MHz | 25.0 | 20.0 | 20.7 | 31.6 | small-signal, extracted |
| bias start-up to 2% (ns) | at most 300 ns | 107 | 131 | 137 | 85.9 | transistors, extracted |
| ready after a 1 us supply ramp from 0 V with en high, from the ramp's end (us) | at most 2 us |  |  | 1.00 |  | transistors, extracted |
| residual offset after that 1 us ramp (mV) | at most 12 mV |  |  | 0.013 |  | transistors, extracted |
| output common mode after that 1 us ramp (V) | 0.3 to 0.4 V |  |  | 0.347 |  | transistors, extracted |

Without mismatch, the offset before trim is the systematic one of the DAC's mid-scale code and
the drawn cells, and the search leaves at most half a DAC step plus the drawn comparator's own
systematic offset. The mismatch rows run the wake bench's 16 fixed-seed samples, and the receive
and drift benches' own.

| condition | residual offset after trim (mV), at most 12 mV | enable to ready (us), at most 2 us |
|---|---|---|
| tt | 0.34 to 5.60 | 1.29 |
| ss_hot, ss_cold and ff_cold | 0.34 to 6.01 | 1.29 |
| ff_hot | 0.31 to 5.45 | 1.29 |

At tt the offset before trim of the 16 samples is 1.04 to 8.25 mV, and the final codes lie 30 or 31
LSB from the ends of the range. After the same 1 us supply ramp at ff_hot the output common mode is
0.318 V, against the project's row of at least 0.3 V. Between the times of the first and the last
decision the output at a fixed mid-scale code moves by at most 0.0007 mV over the 16 samples at
ss_cold and ff_cold (drift bench, row of at most 1 mV).

### Offset while receiving

The trim runs with the LO parked, where each TIA input sees the off mixer switches, about
400 kohm. Once the LO runs, the on switches and the other channel load the same inputs, so the
TIA's own input offset returns at a higher noise gain and also reaches the other channel. The
receive bench wakes and trims with the LO parked, starts the LO at 1.5 us with no tone, 0.2 us
after ready, and averages each channel's output from 1.55 to 1.57 us. Over its 16 samples at tt
the worse channel reads 1.43 to 8.54 mV against the 12 mV limit, and the change from the parked
residual is at most 8.84 mV. The TIA's input-referred offset is 0.31 mV sigma extracted (review
deck tia_offset, 16 samples at tt, `make review-runs` outside CI on the circuit of commit
8af23e8), against 1.22 mV with the previous TIA on the circuit of commit 1818ba9. The same runs
print the LO power that reaches the antenna and is delivered into the source: at most -96.4 dBm
differentially and -97.9 dBm in common mode, against the project's rows of -65 dBm.

The model predicts the offset while receiving from the running mixers' admittance matrix, the
TIAs' input offsets and the mixers' own offsets. A switch whose threshold is mismatched pumps part
of its channel charge from one baseband terminal to the other at each LO edge, so the mixers give
an offset of their own while the LO runs. The model takes it from 16 fixed-seed mismatch samples
of the LNA and both mixers at each corner, with each channel's baseband terminals held at one
voltage. Over its 1000 draws at tt the sigma while receiving is 2.74 mV on I and 3.64 mV on Q, of
which the mixers' own share is 2.11 and 3.07 mV, against 3.28 and 3.09 mV over the transistors'
16 samples: 18 % high on Q and 17 % low on I. The share of draws with both channels within 12 mV
is 0.995 to 1.000 over the corners, lowest at ff_cold, where the mixers' own sigma is largest
(3.71 mV on Q).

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

The model (`olarx/model.py`) takes its parameters from block runs that it makes at
each corner on the same netlists: the LNA's current into a short and its output impedance, the
running mixers' rf-side impedance on each sideband and their share of the current from a
transient of both mixers between the LNA's and the TIAs' impedances, the TIA's transimpedance and
noise, the DAC's levels, gm over Id of each matched device, the running mixers' baseband
admittance matrix and their own offsets, the drawn comparator's offset without mismatch, and the
two large-signal stages below. It draws 1000 seeded mismatch samples through the trim logic's own
search. The bench `model` makes only the block runs with the LO parked and gives the gain and the
trim's figures, so that the planted fault that repeats it stays short. The bench `model_receiving`
adds the runs with the LO running and the low setting's, and gives the figures while receiving
and the large-signal ones. At tt the model gives a DAC step of 6.05 mV, a residual offset sigma of
1.66 mV and a yield of 1.000 against the 12 mV limit (the specification's stretch row asks for
0.99). The receiver noise figure while receiving is 4.48 dB at a 5 MHz IF and 5.14 dB at 312.5 kHz
at tt, against 3.55 dB with the LO parked. `doc/datasheet.rst` describes the model and its curves.

The running mixers' coupling between the channels depends on the LNA's output impedance at the
LO. With inductive output tanks the coupling is 0.24 of the diagonal term at tt and the TIA's
noise gain while receiving 3.67, with the present tanks of 2.6 nH. Tanks of 7 nH, resonant at the
LO, made that impedance 2.5 kohm and real, and raised the coupling to 4.4 and the noise gain from
3.5 to 6.0 (model bench at tt outside CI, circuit of commit b3b147c), so the tanks stay inductive.

The agreement bench runs the model's gain blocks again and a transistor conversion of the whole
receiver without its trim logic, both channels at mid-scale code. The run carries a 5.205 GHz and
a 5.19 GHz tone at an incident 2 mV each, 5 MHz above and 10 MHz below the 5.2 GHz LO, and the
model and the transistors share the 100 ns of settling after the LO starts and the 200 ns window.
The model is within 0.21 dB of the transistors on the upper sideband and within 0.43 dB on the
lower at every corner. Before the mixer block sensed the whole current into each TIA input, the
model read up to 0.70 dB high at ss_cold (`doc/failures.rst`). The planted feedback resistors at a
third of their length fail the model's gain row, which then reads 18.7 to 20.8 dB over the
corners, below 20 dB at two of the four, and the run caught it. The planted swap of the DAC's bit
4 steering pair leaves a residual of 65.5 to 100.0 mV, the planted SAR that keeps a bit fails
1,780 checks of the logic bench, and low_gain planted uninverted at the output group's NAND turns
the gain step to -3.2 to -1.9 dB.

### Large-signal behaviour

`make linearity` runs the whole receiver without its trim logic at tt, with every cell extracted,
outside CI. The high setting's runs recorded here were made on the circuit of commit 77d3a60,
before the LNA's cascode was segmented for the low-gain setting, and took 7.7 CPU hours. They
were not repeated on the present LNA, whose model figures in the table come from the CI run of
commit 86691e5.

| figure | transistors at tt | model, tt | model, every corner |
|---|---|---|---|
| input P1dB, 5.205 GHz tone (dBm) | -23.2 (30.9 mV incident) | -23.2 | -24.1 to -21.3 |
| in-band IIP3 per tone, 7.5 and 10 MHz IF (dBm) | -4.4 to -6.9 on two of four products, none for the receiver | -8.1 | -13.3 to -5.0 |
| second-order product at 10 mV per tone, 8 samples (dBc) | -55 to -76, no intercept | | |
| gain from -10 to +10 MHz, largest less smallest, LO at 5.2 GHz (dB) | 0.70 | 0.11 | 0.11 to 0.63 |
| the same about 5.15 and 5.35 GHz (dB) | 0.74 and 0.94 | 0.17 and 0.42 | |
| LO at the antenna, 16 samples (dBm) | at most -96.4 differential, -97.9 common mode (CI) | | |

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
and mixers is not there with every cell drawn. The segmented cascode adds capacitance at the LNA's
output, which tilted the model's channel to 1.1 dB at tt with the 3 nH output tanks, and the
tanks are now 2.6 nH. The model's gain 10 MHz under the LO is 0.36 to 0.43 dB above the
transistors' (agreement bench).

![gain against incident power at tt](doc/gain_level.png)

![gain across the channel at tt](doc/channel_shape.png)

The plots are drawn by `olarx/linearity.py` from the runs of `make linearity`.

### Low-gain setting

low_gain high steers seven of the LNA cascode's eight segments into vss, so the current into the
mixers falls by about 17 dB while the input match, the bias and the baseband's DC stay as they are.
The rows below are the project's own and come from the same CI run. The receiver's rows above
describe the high setting.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|
| gain step, LNA current into the mixers, high over low setting (dB) | 15 to 21 dB | 17.11 | 16.76 | 16.72 | 17.37 | small-signal, extracted |
| worst S11 in the low setting, 5.15 to 5.35 GHz (dB) | at most -8 dB | -22.9 | -20.9 | -19.6 | -16.0 | small-signal, extracted |
| LNA noise figure in the low setting (dB) | reported | 13.4 | 14.9 | 14.0 | 12.2 | small-signal .noise, extracted |
| conversion gain in the low setting (dB) |  | 12.2 | 11.8 | 10.9 | 12.2 | model, extracted blocks |
| input P1dB in the low setting (dBm) | at least -16 dBm | -6.1 | -7.2 | -4.6 | -5.1 | model, extracted blocks |
| in-band IIP3 per tone in the low setting (dBm) |  | 5.6 | 2.6 | 1.1 | 9.0 | model, extracted blocks |
| receiver noise figure in the low setting, 5 MHz IF (dB) |  | 18.1 | 19.6 | 18.4 | 17.1 | model estimate, extracted blocks |
| offset sigma while receiving in the low setting, worse channel (mV) |  | 3.64 | 3.01 | 2.16 | 4.26 | model, extracted blocks |
| LNA current back within 2% after a change of setting (ns) | at most 20 ns | 7.5 | 11.2 | 13.5 | 5.6 | transistors, extracted |
| mean output in the low setting while receiving, worse channel (mV) | at most 12 mV | 0.18 |  |  |  | transistors, extracted |
| baseband settling after a change of setting, within 1 mV (ns) | at most 100 ns | 0.19 |  |  |  | transistors, extracted |
| power-down current with low_gain high (uA) | at most 10 uA |  |  |  | 4.50 (85 C) | transistors, extracted |

The setting bench trims with the LO parked, receives in the high setting, and changes to the low
setting and back while the LO runs, 250 ns of LO in all. Each channel's mean over an LO period
stays within 1 mV of its final mean from the first period after each edge. `make low-gain-samples`
runs the same deck on the 16 mismatch samples at tt outside CI. On the schematic netlists of
commit f368ccf, before the pass gates and the bias leg were strengthened, the worse channel in the
low setting read 0.29 to 4.72 mV and every settling took one LO period.

In the low setting the folded cascode cuts off on the troughs near 90 mV incident, where each
segment's eighth of the signal reaches its eighth of the bias, as in the high setting. The gain
has fallen only 0.1 dB there. The 1 dB point comes near 258 mV, -4.8 dBm, set mostly by the TIA's
swing, which the step moves up by 17 dB (`make linearity`, low setting, schematic netlists of
commit 70d058d, 1.6 CPU hours). Its third-order products grew at 2.2 to 2.7 dB/dB from 56 to
160 mV per tone, so they give no intercept, and from the 56 mV level they put it between +0.9 and
+4.7 dBm. The second-order products read -46 to -64 dBc.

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
records. The receiver's configuration factors its matrices with ngspice's klu solver, which took
38 to 45 % off the whole-receiver decks at tt with the same figures. The decks whose operating
point falls back to a transient at some corner (S-parameters, gain step, edges and stability), and
those with a noise analysis, select the sparse solver. In the CI run of commit 86691e5 the chain
deck took 493 to 512 s of ngspice analysis time per corner, the wake deck 17 to 31 s per run over
its 84 runs, the receive deck 87 to 115 s per sample, the agreement bench's conversion 326 to 359
s per corner, the setting deck 253 s and the edges deck about 40 s per corner. The model bench's
block runs took 89 to 292 s per corner and the receiving bench's 271 to 435 s. Both are longest at
ss_cold, where the operating points of the rf and baseband blocks fall back to a transient.

The whole of `.ci/run` took 2,332 s of wall time and 13,691 s (228 CPU minutes) of user and
system time, measured with /usr/bin/time over the run. Both miss their bounds, 30 minutes on 8
cores and 200 CPU minutes, which would let CI finish within 120 minutes on a 2-core machine. The
CI run of commit bad3418, before the low-gain setting, took 2,006 s and 190 CPU minutes, after klu
took about a third off the whole-receiver decks. The low-gain setting added the setting, edges and
gain-step benches, a second pass of the S-parameter and noise decks, the model's low-setting block
runs and a fourth planted fault, and its LNA made every whole-receiver deck slower (the chain 493
to 512 s per corner against 463 s on average before it). The wake deck now ends at 2.2 us. The model bench
was split so that the planted feedback-resistor fault repeats only the parked block runs, and
the fault phase took 420 s against 620 s. The CI run of commit 9765017, which changed only
documents, took 2,171 s of wall time and 12,423 s (207 CPU minutes), so both bounds are still
missed. They stay open as an entry of `signoff/pending`.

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
| lna | 21,527 | 1,493 | noise figure with coils and mixer load, at most 5 dB | 2.99 | 3.97 | 3.38 | 2.29 | 3.16 |
| mixer | 503 | 149 | switch on-resistance, LO high, at most 80 ohm | 33.9 | 58.4 | 64.6 | 22.9 | 38.0 |
| tia | 35,146 | 1,505 | loop margin, at least 45 deg | 65.3 | 64.3 | 61.7 | 65.1 | 62.1 |
| dac | 4,755 | 358 | smallest step, at least 0.5 LSB, 16 samples | 0.77 | 0.77 | 0.79 | 0.79 | 0.78 |
| comparator | 6,334 | 394 | worst offset, at most 6 mV, 16 samples | 1.63 | 1.88 | 3.13 | 1.63 | 1.63 |
| comparator | | | offset without mismatch, at most 0.5 mV | 0.125 | 0.125 | 0.125 | 0.125 | 0.125 |

The wiring capacitance is signoff's sum over the extracted cell. The receiver holds one bias, one
LNA core and two each of the mixer, TIA, DAC and comparator, 127,578 um2 of drawn cells in all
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
make linearity  # the large-signal runs of both settings at tt, outside CI
make low-gain-samples  # the change of setting on the 16 mismatch samples at tt, outside CI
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
