olarx comparator, decision on a 1 mV input of each sign
vdd vdd 0 {vdd}
ibias ibp 0 10u
ven en 0 {vdd}
vinp inp_source 0 pwl(0 0.351 100n 0.351 101n 0.349)
vinn inn_source 0 0.35
rinp inp_source inp 1k
rinn inn_source inn 1k
vclk clk_source 0 pulse(0 {vdd} 50n 50p 50p 50n 100n)
rclk clk_source clk 50
xdut vdd 0 en ibp inp inn clk outp outn comparator
cload_p outp 0 5f
cload_n outn 0 5f

.control
set num_threads=1
tran 10p 200n
meas tran latch_positive when v(xdut.qn)={vdd/2} fall=1 from=50n to=60n
meas tran latch_negative when v(xdut.qp)={vdd/2} fall=1 from=150n to=160n
meas tran output_negative when v(outp)={vdd/2} fall=1 from=150n to=160n
meas tran preamp_p avg v(xdut.lp) from=20n to=45n
meas tran preamp_n avg v(xdut.lm) from=20n to=45n
meas tran supply_current avg i(vdd) from=20n to=45n
let decision_ns = max(latch_positive - 50n, latch_negative - 150n) * 1e9
let output_ns = (output_negative - 150n) * 1e9
let preamp_gain = (preamp_p - preamp_n) / 1m
let latch_cm_v = (preamp_p + preamp_n) / 2
let current_ua = -supply_current * 1e6
print decision_ns output_ns preamp_gain latch_cm_v current_ua
.endc
.end
