olarx sparam: lna with both mixers and both tias, excited from each rf pin in turn

* supplies and enable
vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

* bias currents and common mode
ilnan vdd ibn_lna 10u
ilnap ibp_lna vss 10u
itiain vdd ibn_tia_i 10u
itiaip ibp_tia_i vss 10u
itiaqn vdd ibn_tia_q 10u
itiaqp ibp_tia_q vss 10u
vreference reference vss 0.35
rreference reference vocm 1k

* rf ports through 50 ohm, pad allowance on each pin
vport1 source1 vss dc 0 ac 1
rport1 source1 rfp 50
cpad1 rfp vss 80f
vport2 source2 vss dc 0 ac 0
rport2 source2 rfn 50
cpad2 rfn vss 80f

xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn lna

* one lo phase of each mixer held high
vloip loip_source vss {vdd}
rloip loip_source lo_ip 50
vloin loin_source vss 0
rloin loin_source lo_in 50
vloqp loqp_source vss {vdd}
rloqp loqp_source lo_qp 50
vloqn loqn_source vss 0
rloqn loqn_source lo_qn 50

xmixer_i vss mixp mixn lo_ip lo_in bb_ip bb_in mixer
xmixer_q vss mixp mixn lo_qp lo_qn bb_qp bb_qn mixer

xtia_i vdd vss en ibp_tia_i ibn_tia_i vocm bb_ip bb_in ip in tia
xtia_q vdd vss en ibp_tia_q ibn_tia_q vocm bb_qp bb_qn qp qn tia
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
