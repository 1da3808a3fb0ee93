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

Every figure below comes from `signoff run signoff/olarx.toml` in CI on the transistor-level
schematic of every block (no block is drawn yet), with the trim logic in d_cosim. The corners are
tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C),
with wcs passives at ss and bcs at ff.

RESULTS_TABLE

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
