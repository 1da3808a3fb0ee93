olarx gain step: the lna's current into the mixers at 5.2 ghz in each setting
.param low_setting=0
.include benches/channels.inc

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

* 100 ohm differential source with the pad allowance
vinput drive_p drive_n dc 0 ac 1
rsourcep drive_p rfp 50
rsourcen drive_n rfn 50
rfloat drive_n vss 1g
cpad1 rfp vss 80f
cpad2 rfn vss 80f

xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn lnap lnan low_gain lna_coils

* gain setting through 50 ohm
vlow_gain low_gain_source vss {low_setting*vdd}
rlow_gain low_gain_source low_gain 50

vsensep lnap mixp 0
vsensen lnan mixn 0
xi vdd vss mixp mixn lo_ip lo_in bias_ok ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel

* lo_ip held high, every other phase low
vloip lo_ip_source vss {vdd}
vloin lo_in_source vss 0
vloqp lo_qp_source vss 0
vloqn lo_qn_source vss 0

* sparse in place of the configuration's klu: in the low setting at ss_cold the operating point
* falls back to a transient, which with klu still ran after 5 minutes and with sparse took 20 s
.options sparse

.control
set num_threads=1
ac lin 1 5.2g 5.2g
let high_a = mag(i(vsensep) - i(vsensen)) / 2
set high = "$&high_a"

alterparam low_setting=1
reset
ac lin 1 5.2g 5.2g
let low_a = mag(i(vsensep) - i(vsensen)) / 2

let high_ms = $high * 1e3
let low_ms = low_a * 1e3
let step_db = 20 * log10($high / low_a)
print high_ms low_ms step_db
.endc
.end
