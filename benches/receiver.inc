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

* lo phases, parked at vdd/2 until lo_start, then 25% pulses with tanh edges that rise from 10
* to 90% in the 16 ps of a 20 ps ramp. Pulse sources would set a breakpoint at every edge and
* hold the step near 2 ps.
.param edge_tau=7.3p
.func park(t) {0.5 - 0.5*tanh((t - lo_start - 10p)/edge_tau)}
.func phase(t, centre) {t - centre - tlo*floor((t - centre)/tlo + 0.5)}
.func pulse25(t, centre) {0.5*vdd*(tanh((phase(t, centre) + tlo/8)/edge_tau) - tanh((phase(t, centre) - tlo/8)/edge_tau))}
blo_ip lo_ip_source 0 v = {park(time)*vdd/2 + (1 - park(time))*pulse25(time, lo_start + 10p + tlo/8)}
blo_qp lo_qp_source 0 v = {park(time)*vdd/2 + (1 - park(time))*pulse25(time, lo_start + 10p + 3*tlo/8)}
blo_in lo_in_source 0 v = {park(time)*vdd/2 + (1 - park(time))*pulse25(time, lo_start + 10p + 5*tlo/8)}
blo_qn lo_qn_source 0 v = {park(time)*vdd/2 + (1 - park(time))*pulse25(time, lo_start + 10p + 7*tlo/8)}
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
