.param tlo={1/f_lo}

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
