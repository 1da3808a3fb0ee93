* the receiver of the conversion deck without its trim logic: both channels at mid-scale with the
* centring unit joined, en high from the operating point, lo from lo_start
.include benches/channels.inc
.include benches/lo.inc

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn low_gain lna_coils

* gain setting through 50 ohm: high gain at low_setting 0, low gain at 1
vlow_gain low_gain_source vss {low_setting*vdd}
rlow_gain low_gain_source low_gain 50
xi vdd vss mixp mixn lo_ip lo_in bias_ok ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel

* 100 ohm differential source with the pad allowance; each deck puts its tones in series in
* rf_source_p and rf_source_n
rrf_p rf_source_p rfp 50
rrf_n rf_source_n rfn 50
cpad_p rfp 0 80f
cpad_n rfn 0 80f
