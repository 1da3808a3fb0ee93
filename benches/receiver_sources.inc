.include spice/olarx.spice

vdd vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
xdut vdd 0 rfp rfn lo_ip lo_qp lo_in lo_qn clk en low_gain ip in qp qn ready olarx

.include benches/rf_source.inc

.include benches/lo.inc
rlo_ip lo_ip_source lo_ip 50
rlo_qp lo_qp_source lo_qp 50
rlo_in lo_in_source lo_in 50
rlo_qn lo_qn_source lo_qn 50

* calibration clock and enable
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 {en_start} 0 {en_start+en_edge} {vdd})
ren en_source en 50

* gain setting, low from low_start to low_stop with 1 ns edges
vlow_gain low_gain_source 0 pwl(0 0 {low_start} 0 {low_start+1n} {vdd} {low_stop} {vdd} {low_stop+1n} 0)
rlow_gain low_gain_source low_gain 50

* output loads
cload_ip ip 0 2p
cload_in in 0 2p
cload_qp qp 0 2p
cload_qn qn 0 2p
cload_ready ready 0 10f
