* bias and the q channel, as in the receiver; each deck adds the lna and the i channel
.include spice/channel.spice
.include spice/lna_coils.spice

xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias
xq vdd vss mixp mixn lo_qp lo_qn bias_ok ibp_tia_q ibn_tia_q ibp_dac_q ibp_cmp_q vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en qp qn decision_q channel

* mid-scale code with the centring unit joined, comparators enabled and idle
* the ties follow the supply, so that a ramp never lifts a gate above it
rcmp_en vdd cmp_en 1k
rcentre vdd centre 1k
rmsb vdd b5 1k
rstrobe strobe vss 1k
rlsb b0 vss 1k

* lo phases through 50 ohm from the deck's sources
rlo_ip lo_ip_source lo_ip 50
rlo_in lo_in_source lo_in 50
rlo_qp lo_qp_source lo_qp 50
rlo_qn lo_qn_source lo_qn 50

* output loads
cload_ip ip vss 2p
cload_in in vss 2p
cload_qp qp vss 2p
cload_qn qn vss 2p
