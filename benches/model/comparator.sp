* model block: the comparator's threshold without mismatch at the tia's output common mode, by the
* offset bench's search of six steps over 8 mV either side, with its inputs, strobe and bias
.param diff=0

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 50

xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias

vinp inp_source vss {cm + diff/2}
vinn inn_source vss {cm - diff/2}
rinp inp_source inp 100
rinn inn_source inn 100
cinp inp vss 2p
cinn inn vss 2p

* one strobe of 50 ns at 300 ns, once the bias has started
vclk clk_source vss pulse(0 {vdd} 300n 50p 50p 50n 100n)
rclk clk_source clk 50

xdut vdd vss en ibp_cmp_i inp inn clk outp outn comparator
cload_p outp vss 5f
cload_n outn vss 5f

.control
set num_threads=1
save v(outp) v(outn)
let low = -0.008
let high = 0.008
repeat 6
  let middle = (low + high) / 2
  alterparam diff = $&middle
  reset
  tran 0.2n 349n
  let outputs = v(outp) - v(outn)
  let last = length(outputs) - 1
  if outputs[last] > 0
    let high = middle
  else
    let low = middle
  end
end
let threshold_mv = (low + high) / 2 * 1000
echo comparator_offset_mv = $&threshold_mv
rusage time
.endc
