olarx sparam: lna loaded by both channels, excited from each rf pin in turn, in each setting
.param low_setting=0
.include benches/channels.inc

* supplies and enable
vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

* rf ports through 50 ohm, pad allowance on each pin
vport1 source1 vss dc 0 ac 1
rport1 source1 rfp 50
cpad1 rfp vss 80f
vport2 source2 vss dc 0 ac 0
rport2 source2 rfn 50
cpad2 rfn vss 80f

xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn low_gain lna_coils

* gain setting through 50 ohm: high gain at low_setting 0, low gain at 1
vlow_gain low_gain_source vss {low_setting*vdd}
rlow_gain low_gain_source low_gain 50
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
set wr_singlescale
set wr_vecnames
save v(source1) v(source2) v(rfp) v(rfn)

ac lin 101 5.0g 5.5g
wrdata sparam_port1.txt v(source1) v(source2) v(rfp) v(rfn)

alter vport1 acmag=0
alter vport2 acmag=1
ac lin 101 5.0g 5.5g
wrdata sparam_port2.txt v(source1) v(source2) v(rfp) v(rfn)

* low setting, from the deck's own sources again
alterparam low_setting=1
reset
ac lin 101 5.0g 5.5g
wrdata sparam_low_port1.txt v(source1) v(source2) v(rfp) v(rfn)

alter vport1 acmag=0
alter vport2 acmag=1
ac lin 101 5.0g 5.5g
wrdata sparam_low_port2.txt v(source1) v(source2) v(rfp) v(rfn)
.endc

.end
