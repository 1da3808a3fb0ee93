olarx bias start-up with its real loads, after a supply ramp with en high and after en
.include benches/channels.inc
.param ramp=1u en_low=2u en_high=2.5u stop=3.2u

* supply ramp with en high, then en low and high again
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0
ven en_source 0 pwl(0 0 {ramp} {vdd} {en_low} {vdd} {en_low+1n} 0 {en_high} 0 {en_high+1n} {vdd})
ren en_source en 50

xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn vss lna_coils
xi vdd vss mixp mixn lo_ip lo_in bias_ok ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel

rrf_p rfp vss 50
rrf_n rfn vss 50

* parked lo phases follow the supply
elo_ip lo_ip_source vss vdd vss 0.5
elo_in lo_in_source vss vdd vss 0.5
elo_qp lo_qp_source vss vdd vss 0.5
elo_qn lo_qn_source vss vdd vss 0.5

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
