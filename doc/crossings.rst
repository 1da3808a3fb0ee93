Crossings
=========

The locked corners pair slow transistors with the low supply and weak passives, and fast
transistors with the high supply and strong passives. The specification's ranges also cross in
other ways, and each block's shortest bench was run once at four such crossings. None of these
runs is part of CI. `make crossings` runs them, with the corners defined in benches/crossings/.

.. list-table::
   :header-rows: 1
   :widths: 25 45

   * - Crossing
     - Conditions
   * - ss_cold
     - ss, 1.08 V, -20 C, wcs passives (slow and cold, also a locked corner)
   * - ff_hot
     - ff, 1.08 V, 85 C, bcs passives (fast and hot at the low supply)
   * - ss_cold_bcs
     - ss, 1.08 V, -20 C, bcs passives (passives against transistors)
   * - ff_hot_wcs
     - ff, 1.08 V, 85 C, wcs passives (passives against transistors)

The receiver's benches ran once at each crossing without mismatch, with the drawn TIA, DAC and
comparator extracted in both channels. The DAC's steps bench and the comparator's offset bench
ran on the extracted cell with mismatch, 16 samples for the steps and 4 for the offset. The
receiver's lines come from `make crossings` on commit 6eb17e7. The DAC and comparator lines come
from the same target on the working tree just before commit f569e38, whose DAC and comparator,
layout and bench alike, commit 6eb17e7 holds unchanged.

Results
-------

Every case met its row, so no crossing is kept as a row of its own beyond those that the first cut
needed (ramp_output_cm_fast_hot and the mismatch rows at ff, 1.08 V and 85 C in the receiver's
configuration).

.. list-table::
   :header-rows: 1
   :widths: 15 10 12 30 33

   * - Block
     - Bench
     - Crossing
     - Figure
     - State
   * - bias
     - startup
     - ss_cold
     - bias_startup: 110.569 ns
     - met, at most 300
   * - bias
     - startup
     - ff_hot
     - bias_startup: 71.62 ns
     - met, at most 300
   * - bias
     - startup
     - ss_cold_bcs
     - bias_startup: 88.738 ns
     - met, at most 300
   * - bias
     - startup
     - ff_hot_wcs
     - bias_startup: 92.124 ns
     - met, at most 300
   * - LNA and mixers
     - sparam
     - ss_cold
     - s11: -18.3518 dB
     - met, at most -8
   * - LNA and mixers
     - sparam
     - ff_hot
     - s11: -18.2951 dB
     - met, at most -8
   * - LNA and mixers
     - sparam
     - ss_cold_bcs
     - s11: -21.3952 dB
     - met, at most -8
   * - LNA and mixers
     - sparam
     - ff_hot_wcs
     - s11: -20.5093 dB
     - met, at most -8
   * - LNA and mixers
     - noise
     - ss_cold
     - lna_nf: 3.272309 dB
     - met, at most 5
   * - LNA and mixers
     - noise
     - ff_hot
     - lna_nf: 3.110151 dB
     - met, at most 5
   * - LNA and mixers
     - noise
     - ss_cold_bcs
     - lna_nf: 2.768509 dB
     - met, at most 5
   * - LNA and mixers
     - noise
     - ff_hot_wcs
     - lna_nf: 3.593231 dB
     - met, at most 5
   * - TIA
     - stability
     - ss_cold
     - tia_stability: 66.312 deg
     - met, at least 45
   * - TIA
     - stability
     - ss_cold
     - cmfb_stability: 73.514 deg
     - met, at least 45
   * - TIA
     - stability
     - ss_cold
     - baseband_bandwidth: 21.0918 MHz
     - met, at least 10
   * - TIA
     - stability
     - ff_hot
     - tia_stability: 70.056 deg
     - met, at least 45
   * - TIA
     - stability
     - ff_hot
     - cmfb_stability: 68.995 deg
     - met, at least 45
   * - TIA
     - stability
     - ff_hot
     - baseband_bandwidth: 28.8366 MHz
     - met, at least 10
   * - TIA
     - stability
     - ss_cold_bcs
     - tia_stability: 61.908 deg
     - met, at least 45
   * - TIA
     - stability
     - ss_cold_bcs
     - cmfb_stability: 64.412 deg
     - met, at least 45
   * - TIA
     - stability
     - ss_cold_bcs
     - baseband_bandwidth: 32.0693 MHz
     - met, at least 10
   * - TIA
     - stability
     - ff_hot_wcs
     - tia_stability: 74.178 deg
     - met, at least 45
   * - TIA
     - stability
     - ff_hot_wcs
     - cmfb_stability: 76.713 deg
     - met, at least 45
   * - TIA
     - stability
     - ff_hot_wcs
     - baseband_bandwidth: 19.2625 MHz
     - met, at least 10
   * - DAC
     - steps
     - ss_cold
     - dac_monotonic: 0.8918574 LSB
     - met, at least 0.5
   * - DAC
     - steps
     - ff_hot
     - dac_monotonic: 0.9083979 LSB
     - met, at least 0.5
   * - DAC
     - steps
     - ss_cold_bcs
     - dac_monotonic: 0.8918574 LSB
     - met, at least 0.5
   * - DAC
     - steps
     - ff_hot_wcs
     - dac_monotonic: 0.9083979 LSB
     - met, at least 0.5
   * - comparator
     - offset
     - ss_cold
     - comparator_offset: 3.046875 mV
     - met, at most 6
   * - comparator
     - offset
     - ff_hot
     - comparator_offset: 1.015625 mV
     - met, at most 6
   * - comparator
     - offset
     - ss_cold_bcs
     - comparator_offset: 4.140625 mV
     - met, at most 6
   * - comparator
     - offset
     - ff_hot_wcs
     - comparator_offset: 0.859375 mV
     - met, at most 6
   * - receiver
     - wake
     - ss_cold
     - offset_residual: 4.09955 mV
     - met, at most 12
   * - receiver
     - wake
     - ss_cold
     - ready_time: 1.29092 us
     - met, at most 2
   * - receiver
     - wake
     - ff_hot
     - offset_residual: 0.00506633 mV
     - met, at most 12
   * - receiver
     - wake
     - ff_hot
     - ready_time: 1.29087 us
     - met, at most 2
   * - receiver
     - wake
     - ss_cold_bcs
     - offset_residual: 4.21833 mV
     - met, at most 12
   * - receiver
     - wake
     - ss_cold_bcs
     - ready_time: 1.29092 us
     - met, at most 2
   * - receiver
     - wake
     - ff_hot_wcs
     - offset_residual: 0.00423132 mV
     - met, at most 12
   * - receiver
     - wake
     - ff_hot_wcs
     - ready_time: 1.29087 us
     - met, at most 2
   * - receiver
     - ramp
     - ss_cold
     - ramp_offset: 4.09955 mV
     - met, at most 12
   * - receiver
     - ramp
     - ss_cold
     - ramp_ready_time: 1.00092 us
     - met, at most 2
   * - receiver
     - ramp
     - ss_cold
     - ramp_output_cm: 0.32758 V
     - met, at least 0.3
   * - receiver
     - ramp
     - ss_cold
     - ramp_output_cm_high: 0.32758 V
     - met, at most 0.4
   * - receiver
     - ramp
     - ff_hot
     - ramp_offset: 0.00506652 mV
     - met, at most 12
   * - receiver
     - ramp
     - ff_hot
     - ramp_ready_time: 0.800869 us
     - met, at most 2
   * - receiver
     - ramp
     - ff_hot
     - ramp_output_cm: 0.321036 V
     - met, at least 0.3
   * - receiver
     - ramp
     - ff_hot
     - ramp_output_cm_high: 0.321036 V
     - met, at most 0.4
   * - receiver
     - ramp
     - ss_cold_bcs
     - ramp_offset: 4.21833 mV
     - met, at most 12
   * - receiver
     - ramp
     - ss_cold_bcs
     - ramp_ready_time: 1.00092 us
     - met, at most 2
   * - receiver
     - ramp
     - ss_cold_bcs
     - ramp_output_cm: 0.325826 V
     - met, at least 0.3
   * - receiver
     - ramp
     - ss_cold_bcs
     - ramp_output_cm_high: 0.325826 V
     - met, at most 0.4
   * - receiver
     - ramp
     - ff_hot_wcs
     - ramp_offset: 0.00423148 mV
     - met, at most 12
   * - receiver
     - ramp
     - ff_hot_wcs
     - ramp_ready_time: 0.800869 us
     - met, at most 2
   * - receiver
     - ramp
     - ff_hot_wcs
     - ramp_output_cm: 0.32394 V
     - met, at least 0.3
   * - receiver
     - ramp
     - ff_hot_wcs
     - ramp_output_cm_high: 0.32394 V
     - met, at most 0.4

Failures met at the crossings
-----------------------------

The first cut failed at ff, 1.08 V and 85 C. The comparator lost its gain at the TIA's low output
common mode, and the trim left up to 97 mV over 16 mismatch samples, and the output common mode
sat at 0.278 V. Both are mended, as the design review's R8 and R9 and the design failures describe.
