olarx output drift at a fixed code between the first and the last decision of the trim
.param supply_start=1 supply_ramp=1n en_edge=1n
.param en_start=10n lo_start=10u incident=0 f_rf=5.205g f_lo=5.2g
.include benches/channels.inc
.include benches/lo.inc
.include benches/rf_source.inc

* Gear stopped on a too small step at vocm during the drawn bias's start-up in one sample at
* ss_cold, and trapezoidal integration passes it at the same tolerance.
.options method=trap

vdd vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
vground vss 0 0
ven en_source 0 pwl(0 0 {en_start} 0 {en_start+en_edge} {vdd})
ren en_source en 50

* the receiver as in the wake bench, with both codes held at mid-scale from enable and the
* comparators idle, so that only the analog blocks' own settling moves the outputs
xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn vss lna_coils
xi vdd vss mixp mixn lo_ip lo_in bias_ok ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn)
tran 0.2n 1.3u 0 2n
rusage time
let vdiff_i = v(ip) - v(in)
let vdiff_q = v(qp) - v(qn)

* the wake bench's first and last strobes, 0.641 and 1.141 us after en
meas tran first_i find vdiff_i at=0.651u
meas tran last_i find vdiff_i at=1.151u
meas tran first_q find vdiff_q at=0.651u
meas tran last_q find vdiff_q at=1.151u
let drift_i_mv = (last_i - first_i) * 1e3
let drift_q_mv = (last_q - first_q) * 1e3
let drift_mv = (abs(drift_i_mv) + abs(drift_q_mv) + abs(abs(drift_i_mv) - abs(drift_q_mv))) / 2
print drift_i_mv drift_q_mv drift_mv
.endc
.end
