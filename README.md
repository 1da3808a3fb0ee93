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
and Icarus Verilog.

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
which runs `make test` on commit 6eb17e7. The I channel's TIA, DAC and comparator are drawn in
Magic, and both channels simulate them extracted (capacitance only). The LNA, the mixers, the bias
and the logic's buffers stay schematics. "Transistors" marks a transient of the whole receiver
with the trim logic in d_cosim, and "small-signal" an AC or noise analysis of the LNA, the bias and
both channels. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C)
and ff_cold (1.32 V, -20 C), with wcs passives at ss and bcs at ff. ff_hot is ff at 1.08 V and 85 C
with bcs passives. Power-down current is taken at ff_cold with the temperature at 85 C.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|
| conversion gain, lower of I and Q (dB) | at least 20 dB | 27.9 | 26.7 | 25.9 | 28.5 | transistors |
| active power (mW) | at most 16 mW | 11.8 |  |  |  | transistors |
| LNA noise figure at 5.2 GHz (dB) | at most 5 dB | 2.91 | 3.90 | 3.27 | 2.24 | small-signal, .noise |
| worst S11, 5.15 to 5.35 GHz (dB) | at most -8 dB | -24.5 | -20.0 | -18.4 | -16.9 | small-signal |
| residual offset after trim (mV) | at most 12 mV | 0.0033 | 0.0096 | 4.10 | 0.0013 | transistors |
| offset before trim (mV) | reported | 3.09 | 3.03 | 2.11 | 3.20 | transistors |
| final code from the end of its range (LSB) | at least 1 LSB | 31 | 31 | 31 | 31 | transistors |
| enable to ready (us) | at most 2 us | 1.29 | 1.29 | 1.29 | 1.29 | transistors |
| power-down current (uA) | at most 10 uA |  |  |  | 2.57 (85 C) | transistors |
| TIA differential phase margin (deg) | at least 45 deg | 70.1 | 69.5 | 66.3 | 70.6 | small-signal |
| TIA common-mode phase margin (deg) | at least 45 deg | 70.8 | 74.6 | 73.5 | 65.6 | small-signal |
| baseband bandwidth into 2 pF (MHz) | at least 10 MHz | 24.7 | 19.9 | 21.1 | 30.4 | small-signal |
| bias start-up to 2% (ns) | at most 300 ns | 88.3 | 103 | 111 | 72.4 | transistors |
| ready after a supply ramp with en high (us) | at most 2 us |  |  | 1.00 |  | transistors |
| residual offset after that ramp (mV) | at most 12 mV |  |  | 4.10 |  | transistors |
| output common mode after that ramp (V) | 0.3 to 0.4 V |  |  | 0.328 |  | transistors |

Without mismatch, the offset before trim is the systematic one of the DAC's mid-scale code and
the drawn cells, and the search leaves at most half a DAC step plus the drawn comparator's own
systematic offset. The mismatch rows run the wake bench's 16 fixed-seed samples.

| condition | residual offset after trim (mV), at most 12 mV | enable to ready (us), at most 2 us |
|---|---|---|
| tt | 0.32 to 3.14 | 1.29 |
| ss_hot | 0.17 to 5.42 | 1.29 |
| ss_cold | 1.11 to 5.63 | 1.29 |
| ff_cold | 0.47 to 3.44 | 1.29 |
| ff_hot | 0.07 to 4.07 | 1.29 |

At tt the offset before trim of the 16 samples is 1.7 to 8.3 mV, and the final codes lie 30 or 31
LSB from the ends of the range. After a supply ramp at ff_hot the output common mode is 0.321 V,
against the project's row of at least 0.3 V.

The logic bench and the reset test pass. The model, its agreement with the transistors and the
flow of the logic are not built yet, and their rows stand in `signoff/pending`.

In the same run the chain deck took 2,826 to 3,078 s of ngspice analysis time per corner, 2,955 s
at tt for 95,624 time points, and a wake run took 57 to 134 s. The machine ran 12 to 16 ngspice
processes on its 8 cores for most of the run, and a first part of `make crossings` alongside it.
On its own the chain at tt took 37 minutes and a wake run about 62 s. The whole of `.ci/run` took
57 minutes, above the 30 minutes aimed at, since every drawn finger is a transistor of its own in
the extracted netlist.

![wake-up and trim at tt](doc/wake_tt.png)

![conversion at tt](doc/chain_tt.png)

The two plots are drawn by `doc/plots.py` (`make plots`) from the wake and chain runs at tt of
the same run. The upper one shows both differential outputs through the six decisions, with the
12 mV band shaded, and the lower one the strobes and ready. The second shows the 5 MHz outputs
after the LO and the tone start at 2.0 us, with the 200 ns gain window shaded.

## Drawn cells

Each drawn cell has a configuration of its own (signoff/tia.toml, dac.toml and comparator.toml),
which checks it in the kit's DRC deck and by LVS against its schematic and holds its one row on
the extracted cell at five corners. In the same CI run each ended SIGNOFF PASS.

| cell | area (um2) | wiring capacitance (fF) | row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| tia | 29,100 | 1,137 | loop margin, at least 45 deg | 70.2 | 69.7 | 66.5 | 65.7 | 69.1 |
| dac | 4,755 | 358 | smallest step, at least 0.5 LSB, 16 samples | 0.90 | 0.91 | 0.89 | 0.89 | 0.91 |
| comparator | 5,338 | 303 | worst offset, at most 6 mV, 16 samples | 1.64 | 3.05 | 4.45 | 1.64 | 1.95 |

The drawn comparator decides 1 mV beyond its threshold in 5.5 to 12.7 ns over the corners and
samples, within the 50 ns strobe. A planted missing contact in the DAC's layout script fails its
LVS, and the run caught it.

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
Icarus Verilog's libvvp, xschem, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with pip, and
`signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed
off.

```
make          # installs the Python packages, builds the netlists and the logic, runs the chain at tt
make test     # the whole of CI: install, build, pytest, signoff run on every configuration, the pending list
make crossings  # each block's shortest bench at the crossings of the specification's ranges
```

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which `make
test` prints. The design review table is in `doc/design_review.rst`, and the design failures met
so far are in `doc/failures.rst`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, lna, mixer, tia, dac, comparator, and the coil symbol |
| spice/ | the channel, the top level, the coil model and the d_cosim view of the trim logic |
| rtl/ | the trim logic in SystemVerilog |
| benches/ | ngspice decks, one per bench |
| olarx/ | Python measurements that the benches' post scripts run |
| tests/ | pytest tests, Icarus cases of the logic, planted faults |
| layout/ | one Magic script for each drawn cell: tia, dac, comparator |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
