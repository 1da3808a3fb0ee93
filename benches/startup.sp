olarx bias start-up with its real loads, after a supply ramp with en high and after en
.include spice/channel.spice
.param ramp=1u en_low=2u en_high=2.5u stop=3.2u

* supply ramp with en high, then en low and high again
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en_source 0 pwl(0 0 {ramp} {vdd} {en_low} {vdd} {en_low+1n} 0 {en_high} 0 {en_high+1n} {vdd})
ren en_source en 50
vcmp_en cmp_en 0 0
vstrobe strobe 0 0
vcentre centre 0 0
vmsb b5 0 {vdd}
vlsb b0 0 0

xbias vdd 0 en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias
xlna vdd 0 en ibn_lna ibp_lna vocm rfp rfn rf_p rf_n lna
xi vdd 0 rf_p rf_n lo_ip lo_in bias_ok ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel
xq vdd 0 rf_p rf_n lo_qp lo_qn bias_ok ibp_tia_q ibn_tia_q ibp_dac_q ibp_cmp_q vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en qp qn decision_q channel

rrf_p rfp 0 50
rrf_n rfn 0 50
* parked lo phases follow the supply
elo lo_park 0 vdd 0 0.5
rlo_ip lo_park lo_ip 50
rlo_in lo_park lo_in 50
rlo_qp lo_park lo_qp 50
rlo_qn lo_park lo_qn 50
cload_ip ip 0 2p
cload_in in 0 2p
cload_qp qp 0 2p
cload_qn qn 0 2p

.control
set num_threads=1
save v(xbias.src) v(bias_ok) v(en) v(vdd)
tran 1n 3.2u 0 5n

* the core current is v(src) over a fixed resistor, so its settling is that of v(src)
meas tran ramp_final find v(xbias.src) at=1.95u
let ramp_error = abs(v(xbias.src) / ramp_final - 1)
meas tran ramp_settled when ramp_error=0.02 cross=last from=0 to=1.95u
meas tran enable_final find v(xbias.src) at=3.15u
let enable_error = abs(v(xbias.src) / enable_final - 1)
meas tran enable_settled when enable_error=0.02 cross=last from=2.5u to=3.15u
meas tran bias_ok_after_enable when v(bias_ok)=0.6 rise=1 from=2.5u

let ramp_ns = (ramp_settled - 1u) * 1e9
if ramp_ns lt 0
  let ramp_ns = 0
end
let enable_ns = (enable_settled - 2.501u) * 1e9
let settle_ns = enable_ns
if ramp_ns gt enable_ns
  let settle_ns = ramp_ns
end
let bias_ok_ns = (bias_ok_after_enable - 2.501u) * 1e9
print ramp_ns enable_ns settle_ns bias_ok_ns
.endc
.end
