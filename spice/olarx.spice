.include spice/channel.spice
.include spice/lna_coils.spice

.subckt olarx vdd vss rfp rfn lo_ip lo_qp lo_in lo_qn clk en low_gain ip in qp qn ready
xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias
xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn rf_p rf_n low_gain lna_coils

* the tias and dacs wake on bias_ok, so a supply ramp with en high cannot start them before the bias.
* ready joins each dac's fixed unit, which centres the truncation of the search.
xi vdd vss rf_p rf_n lo_ip lo_in bias_ok ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ ci0 ci1 ci2 ci3 ci4 ci5 ready strobe cmp_en ip in cmp_i channel
xq vdd vss rf_p rf_n lo_qp lo_qn bias_ok ibp_tia_q ibn_tia_q ibp_dac_q ibp_cmp_q vocm
+ cq0 cq1 cq2 cq3 cq4 cq5 ready strobe cmp_en qp qn cmp_q channel

* the bench's include picks the trim logic's view, d_cosim or routed
xlogic vdd vss clk en bias_ok cmp_i cmp_q ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ strobe cmp_en ready trim_logic
.ends
