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
comparator extracted in both channels. The receive bench starts the LO after ready, as the
receiver is used. The DAC's steps bench and the comparator's offset bench ran on the extracted
cell with 4 mismatch samples. Every line comes from the benches of `make crossings`, run outside
CI on the circuit of commit 8af23e8.

Results
-------

Every case met its row, so no crossing is kept as a row of its own beyond those that the first cut
needed (ramp_output_cm_fast_hot and the mismatch rows at ff, 1.08 V and 85 C in the receiver's
configuration). The receive bench has no row without mismatch, so its figures are reported.

.. list-table::
   :header-rows: 1
   :widths: 15 10 12 63

   * - Block
     - Bench
     - Crossing
     - Figures
   * - bias
     - startup
     - ss_cold
     - bias_startup: 110.6 ns (met, at most 300)
   * - bias
     - startup
     - ff_hot
     - bias_startup: 71.82 ns (met, at most 300)
   * - bias
     - startup
     - ss_cold_bcs
     - bias_startup: 88.82 ns (met, at most 300)
   * - bias
     - startup
     - ff_hot_wcs
     - bias_startup: 92.45 ns (met, at most 300)
   * - LNA and mixers
     - sparam
     - ss_cold
     - s11: -18.32 dB (met, at most -8)
   * - LNA and mixers
     - sparam
     - ff_hot
     - s11: -18.29 dB (met, at most -8)
   * - LNA and mixers
     - sparam
     - ss_cold_bcs
     - s11: -21.44 dB (met, at most -8)
   * - LNA and mixers
     - sparam
     - ff_hot_wcs
     - s11: -20.51 dB (met, at most -8)
   * - LNA and mixers
     - noise
     - ss_cold
     - lna_nf: 3.369 dB (met, at most 5)
   * - LNA and mixers
     - noise
     - ff_hot
     - lna_nf: 3.11 dB (met, at most 5)
   * - LNA and mixers
     - noise
     - ss_cold_bcs
     - lna_nf: 2.842 dB (met, at most 5)
   * - LNA and mixers
     - noise
     - ff_hot_wcs
     - lna_nf: 3.603 dB (met, at most 5)
   * - TIA
     - stability
     - ss_cold
     - baseband_bandwidth: 20.76 MHz (met, at least 10);
       tia_stability: 61.66 deg (met, at least 45);
       cmfb_stability: 72.89 deg (met, at least 45)
   * - TIA
     - stability
     - ff_hot
     - baseband_bandwidth: 30.19 MHz (met, at least 10);
       tia_stability: 61.99 deg (met, at least 45);
       cmfb_stability: 65.19 deg (met, at least 45)
   * - TIA
     - stability
     - ss_cold_bcs
     - baseband_bandwidth: 32.1 MHz (met, at least 10);
       tia_stability: 54.44 deg (met, at least 45);
       cmfb_stability: 64.67 deg (met, at least 45)
   * - TIA
     - stability
     - ff_hot_wcs
     - baseband_bandwidth: 19.64 MHz (met, at least 10);
       tia_stability: 69.83 deg (met, at least 45);
       cmfb_stability: 73.47 deg (met, at least 45)
   * - receiver
     - wake
     - ss_cold
     - offset_residual: 0.01314 mV (met, at most 12);
       offset_before_trim: 2.074 mV (reported);
       trim_range: 31 LSB (met, at least 1);
       ready_time: 1.291 us (met, at most 2)
   * - receiver
     - wake
     - ff_hot
     - offset_residual: 0.005011 mV (met, at most 12);
       offset_before_trim: 3.594 mV (reported);
       trim_range: 31 LSB (met, at least 1);
       ready_time: 1.291 us (met, at most 2)
   * - receiver
     - wake
     - ss_cold_bcs
     - offset_residual: 0.01768 mV (met, at most 12);
       offset_before_trim: 2.14 mV (reported);
       trim_range: 31 LSB (met, at least 1);
       ready_time: 1.291 us (met, at most 2)
   * - receiver
     - wake
     - ff_hot_wcs
     - offset_residual: 0.004477 mV (met, at most 12);
       offset_before_trim: 3.527 mV (reported);
       trim_range: 31 LSB (met, at least 1);
       ready_time: 1.291 us (met, at most 2)
   * - receiver
     - ramp
     - ss_cold
     - ramp_offset: 0.01314 mV (met, at most 12);
       ramp_ready_time: 1.001 us (met, at most 2);
       ramp_output_cm: 0.3482 V (met, at least 0.3);
       ramp_output_cm_high: 0.3482 V (met, at most 0.4)
   * - receiver
     - ramp
     - ff_hot
     - ramp_offset: 0.005011 mV (met, at most 12);
       ramp_ready_time: 0.8009 us (met, at most 2);
       ramp_output_cm: 0.3184 V (met, at least 0.3);
       ramp_output_cm_high: 0.3184 V (met, at most 0.4)
   * - receiver
     - ramp
     - ss_cold_bcs
     - ramp_offset: 0.01768 mV (met, at most 12);
       ramp_ready_time: 1.001 us (met, at most 2);
       ramp_output_cm: 0.3442 V (met, at least 0.3);
       ramp_output_cm_high: 0.3442 V (met, at most 0.4)
   * - receiver
     - ramp
     - ff_hot_wcs
     - ramp_offset: 0.004477 mV (met, at most 12);
       ramp_ready_time: 0.8009 us (met, at most 2);
       ramp_output_cm: 0.3283 V (met, at least 0.3);
       ramp_output_cm_high: 0.3283 V (met, at most 0.4)
   * - receiver
     - receive
     - ss_cold
     - offset_mv: 0.05204 mV, shift_mv: 0.03892 mV (no row without samples)
   * - receiver
     - receive
     - ff_hot
     - offset_mv: 0.0611 mV, shift_mv: 0.05613 mV (no row without samples)
   * - receiver
     - receive
     - ss_cold_bcs
     - offset_mv: 0.05887 mV, shift_mv: 0.04116 mV (no row without samples)
   * - receiver
     - receive
     - ff_hot_wcs
     - offset_mv: 0.05706 mV, shift_mv: 0.05265 mV (no row without samples)
   * - DAC
     - steps
     - ss_cold
     - dac_monotonic: 0.8568 LSB (met, at least 0.5, worst of 4 samples)
   * - DAC
     - steps
     - ff_hot
     - dac_monotonic: 0.8265 LSB (met, at least 0.5, worst of 4 samples)
   * - DAC
     - steps
     - ss_cold_bcs
     - dac_monotonic: 0.8568 LSB (met, at least 0.5, worst of 4 samples)
   * - DAC
     - steps
     - ff_hot_wcs
     - dac_monotonic: 0.8265 LSB (met, at least 0.5, worst of 4 samples)
   * - comparator
     - offset
     - ss_cold
     - comparator_offset: 3.125 mV (met, at most 6, worst of 4 samples);
       comparator_systematic_offset: 0.125 mV (met, at most 0.5)
   * - comparator
     - offset
     - ff_hot
     - comparator_offset: 2.375 mV (met, at most 6, worst of 4 samples);
       comparator_systematic_offset: 0.125 mV (met, at most 0.5)
   * - comparator
     - offset
     - ss_cold_bcs
     - comparator_offset: 3.625 mV (met, at most 6, worst of 4 samples);
       comparator_systematic_offset: 0.125 mV (met, at most 0.5)
   * - comparator
     - offset
     - ff_hot_wcs
     - comparator_offset: 2.125 mV (met, at most 6, worst of 4 samples);
       comparator_systematic_offset: 0.125 mV (met, at most 0.5)

Failures met at the crossings
-----------------------------

The first cut failed at ff, 1.08 V and 85 C. The comparator lost its gain at the TIA's low output
common mode, and the trim left up to 97 mV over 16 mismatch samples, and the output common mode
sat at 0.278 V. Both are mended, as the design review's R8 and R9 and the design failures describe.
