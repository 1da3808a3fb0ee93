olarx sparam: lna loaded by both channels, excited from each rf pin in turn
.include spice/channel.spice

* supplies and enable
vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

* bias and the rest of the receiver at mid-scale code, comparators idle
xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias
vcmp_en cmp_en vss {vdd}
vstrobe strobe vss 0
vcentre centre vss {vdd}
vmsb b5 vss {vdd}
vlsb b0 vss 0

* rf ports through 50 ohm, pad allowance on each pin
vport1 source1 vss dc 0 ac 1
rport1 source1 rfp 50
cpad1 rfp vss 80f
vport2 source2 vss dc 0 ac 0
rport2 source2 rfn 50
cpad2 rfn vss 80f

xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn lna

* lo_ip held high, every other phase low
vloip loip_source vss {vdd}
rloip loip_source lo_ip 50
vloin loin_source vss 0
rloin loin_source lo_in 50
vloqp loqp_source vss 0
rloqp loqp_source lo_qp 50
vloqn loqn_source vss 0
rloqn loqn_source lo_qn 50

xi vdd vss mixp mixn lo_ip lo_in en ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel
xq vdd vss mixp mixn lo_qp lo_qn en ibp_tia_q ibn_tia_q ibp_dac_q ibp_cmp_q vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en qp qn decision_q channel
cloadip ip vss 2p
cloadin in vss 2p
cloadqp qp vss 2p
cloadqn qn vss 2p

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
.endc

.end
