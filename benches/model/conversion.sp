* transistor conversion of the receiver without its trim logic: both channels at mid-scale with
* the centring unit joined, en high from the operating point, the lo and the tones from lo_start
.include benches/channels.inc
.include benches/lo.inc

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

* rf source, 100 ohm differential with the pad allowance, an upper and a lower sideband tone
vrf_p rf_source_p lower_p sin(0 {incident} {f_rf} {lo_start})
vrf_n rf_source_n lower_n sin(0 {-incident} {f_rf} {lo_start})
vlower_p lower_p 0 sin(0 {lower_incident} {f_lower} {lo_start})
vlower_n lower_n 0 sin(0 {-lower_incident} {f_lower} {lo_start})
rrf_p rf_source_p rfp 50
rrf_n rf_source_n rfn 50
cpad_p rfp 0 80f
cpad_n rfn 0 80f

xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn low_gain lna_coils

* gain setting through 50 ohm: high gain at low_setting 0, low gain at 1
vlow_gain low_gain_source vss {low_setting*vdd}
rlow_gain low_gain_source low_gain 50
xi vdd vss mixp mixn lo_ip lo_in bias_ok ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel

.options reltol=1e-3 method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)
tran 0.2n 301n 0 2n
rusage time
let points = length(time)
print points
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
wrdata conversion.txt ip in qp qn
.endc
.end
