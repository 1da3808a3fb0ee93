olarx mixers with the lo running, dc current out of the held baseband terminals
.param lo_start=1n f_lo=5.2g input_cm=0.357
.include benches/lo.inc
.include spice/lna_coils.spice

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias

* lna terminated, driving both mixers
xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn vss lna_coils
rrfp rfp vss 50
rrfn rfn vss 50
cpad1 rfp vss 80f
cpad2 rfn vss 80f

rlo_ip lo_ip_source lo_ip 50
rlo_qp lo_qp_source lo_qp 50
rlo_in lo_in_source lo_in 50
rlo_qn lo_qn_source lo_qn 50
xmixer_i vss mixp mixn lo_ip lo_in bbip bbin mixer
xmixer_q vss mixp mixn lo_qp lo_qn bbqp bbqn mixer

* the tia inputs as ideal virtual grounds at their common mode at tt, so that any mean current
* comes from the lna and the mixers alone
vbbip bbip vss {input_cm}
vbbin bbin vss {input_cm}
vbbqp bbqp vss {input_cm}
vbbqn bbqn vss {input_cm}

.control
set num_threads=1
save i(vbbip) i(vbbin) i(vbbqp) i(vbbqn)
tran 1p 10.7n 0 5p
let difference_i = i(vbbip) - i(vbbin)
let difference_q = i(vbbqp) - i(vbbqn)

* twenty lo periods after 5 ns of settling
meas tran current_i avg difference_i from=6.854n to=10.6998n
meas tran current_q avg difference_q from=6.854n to=10.6998n

* the same current through one feedback resistor of each tia
let output_i_mv = current_i * 2e3 * 1e3
let output_q_mv = current_q * 2e3 * 1e3
print output_i_mv output_q_mv
.endc
.end
