* rf source, 100 ohm differential with the pad allowance
vrf_p rf_source_p 0 sin(0 {incident} {f_rf} {lo_start})
vrf_n rf_source_n 0 sin(0 {-incident} {f_rf} {lo_start})
rrf_p rf_source_p rfp 50
rrf_n rf_source_n rfn 50
cpad_p rfp 0 80f
cpad_n rfn 0 80f
