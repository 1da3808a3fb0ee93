.include spice/olarx.spice
.param tlo={1/f_lo}

vdd vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
xdut vdd 0 rfp rfn lo_ip lo_qp lo_in lo_qn clk en ip in qp qn ready olarx

* rf source, 100 ohm differential with the pad allowance
vrf_p rf_source_p 0 sin(0 {incident} {f_rf} {lo_start})
vrf_n rf_source_n 0 sin(0 {-incident} {f_rf} {lo_start})
rrf_p rf_source_p rfp 50
rrf_n rf_source_n rfn 50
cpad_p rfp 0 80f
cpad_n rfn 0 80f

* lo phases, parked at vdd/2 until lo_start
vpark_ip lo_ip_parked 0 pwl(0 {vdd/2} {lo_start} {vdd/2} {lo_start+20p} 0)
vpark_qp lo_qp_parked 0 pwl(0 {vdd/2} {lo_start} {vdd/2} {lo_start+20p} 0)
vpark_in lo_in_parked 0 pwl(0 {vdd/2} {lo_start} {vdd/2} {lo_start+20p} 0)
vpark_qn lo_qn_parked 0 pwl(0 {vdd/2} {lo_start} {vdd/2} {lo_start+20p} 0)
vrun_ip lo_ip_source lo_ip_parked pulse(0 {vdd} {lo_start} 20p 20p {tlo/4-20p} {tlo})
vrun_qp lo_qp_source lo_qp_parked pulse(0 {vdd} {lo_start+tlo/4} 20p 20p {tlo/4-20p} {tlo})
vrun_in lo_in_source lo_in_parked pulse(0 {vdd} {lo_start+tlo/2} 20p 20p {tlo/4-20p} {tlo})
vrun_qn lo_qn_source lo_qn_parked pulse(0 {vdd} {lo_start+3*tlo/4} 20p 20p {tlo/4-20p} {tlo})
rlo_ip lo_ip_source lo_ip 50
rlo_qp lo_qp_source lo_qp 50
rlo_in lo_in_source lo_in 50
rlo_qn lo_qn_source lo_qn 50

* calibration clock and enable
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 {en_start} 0 {en_start+en_edge} {vdd})
ren en_source en 50

* output loads
cload_ip ip 0 2p
cload_in in 0 2p
cload_qp qp 0 2p
cload_qn qn 0 2p
cload_ready ready 0 10f
