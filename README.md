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

Every figure below comes from one run of `make test` (the whole of CI, which runs `signoff run
signoff/olarx.toml`) on the circuit of commit 061dc5d. No block is drawn yet, so every figure is
from the schematic netlists. "Transistors" marks a transient of the whole receiver, every analog
block at transistor level and the trim logic in d_cosim. "Schematic" marks a small-signal analysis
of the blocks that the row names. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold
(1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with wcs passives at ss and bcs at ff. Power-down
current is taken at ff_cold with the temperature at 85 C.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|
| conversion gain, lower of I and Q (dB) | at least 20 dB | 27.7 | 26.8 | 25.4 | 28.3 | transistors |
| active power (mW) | at most 16 mW | 11.7 |  |  |  | transistors |
| LNA noise figure at 5.2 GHz (dB) | at most 5 dB | 2.93 | 3.83 | 3.38 | 2.25 | schematic, .noise |
| worst S11, 5.15 to 5.35 GHz (dB) | at most -8 dB | -24.5 | -20 | -18.3 | -16.9 | schematic, AC |
| residual offset after trim (mV) | at most 12 mV | 0.0033 | 0.00691 | 0.00964 | 0.00141 | transistors |
| offset before trim (mV) | reported | 2.97 | 2.91 | 2.02 | 3.05 | transistors |
| final code from the end of its range (LSB) | at least 1 LSB | 31 | 31 | 31 | 31 | transistors |
| enable to ready (us) | at most 2 us | 1.29 | 1.29 | 1.29 | 1.29 | transistors |
| power-down current (uA) | at most 10 uA |  |  |  | 2.66 (85 C) | transistors |
| TIA differential phase margin (deg) | at least 45 deg | 74.2 | 73.4 | 69.6 | 75.4 | schematic, AC |
| TIA common-mode phase margin (deg) | at least 45 deg | 71.8 | 70.2 | 72.7 | 67.2 | schematic, AC |
| baseband bandwidth into 2 pF (MHz) | at least 10 MHz | 24.5 | 19.3 | 21 | 30.2 | schematic, AC |
| bias start-up to 2% (ns) | at most 300 ns | 87 | 103 | 110 | 71.6 | transistors |
| ready after a supply ramp with en high (us) | at most 2 us |  |  | 1 |  | transistors |
| residual offset after that ramp (mV) | at most 12 mV |  |  | 0.00964 |  | transistors |
| residual offset, 16 mismatch samples at tt (mV) | at most 12 mV | 0.534 to 7.59 | | | | transistors |
| offset before trim, 16 mismatch samples at tt (mV) | reported | 2.85 to 8.07 | | | | transistors |

At the four corners the circuit has no mismatch, so the offset before trim is the systematic one
of the DAC's mid-scale code and the search nulls it to a few microvolts. The 16 fixed-seed
mismatch samples at tt show the residual that the comparator's own offset and the half-step
truncation leave.

The logic bench (42,991 checks in three Icarus cases) and the reset test (no unknown output) pass.
The model, its agreement with the transistors and the flow of the logic are not built yet, and
their rows stand in `signoff/pending`.

In the same run the chain deck took 877 s of ngspice analysis time at tt for 158,662 time points,
and 799 to 913 s at the other corners. The wake deck took 16.6 s at tt for 3,767 points. The whole
of `make test` took 16 minutes on 8 cores.

![wake-up and trim at tt](doc/wake_tt.png)

![conversion at tt](doc/chain_tt.png)

The two plots are drawn by `doc/plots.py` (`make plots`) from the wake and chain runs at tt of
the same run. The upper one shows both differential outputs through the six decisions, with the
12 mV band shaded, and the lower one the strobes and ready. The second shows the 5 MHz outputs
after the LO and the tone start at 2.0 us, with the 200 ns gain window shaded.

## Setting up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim code model and
Icarus Verilog's libvvp, xschem, Icarus Verilog, Python 3 with pip, and `signoff`, the project's
sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.

```
make          # installs the Python packages, builds the netlists and the logic, runs the chain at tt
make test     # the whole of CI: install, build, pytest, signoff run, and the pending list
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
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
