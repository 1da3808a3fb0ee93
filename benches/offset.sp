olarx comparator input offset by a binary search at two input common modes, biased as in the receiver
.param cm=0.25 diff=0 overdrive=0

vdd vdd 0 {vdd}
vground vss 0 0
ven en_source 0 {vdd}
ren en_source en 50
xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias

* inputs driven as the tia outputs drive them, with their 2 pF
* the overdrive steps from below the threshold to above it before the second strobe
vinp inp_source vss pwl(0 {cm + diff/2 - overdrive/4} 274n {cm + diff/2 - overdrive/4} 275n {cm + diff/2 + overdrive/4})
vinn inn_source vss pwl(0 {cm - diff/2 + overdrive/4} 274n {cm - diff/2 + overdrive/4} 275n {cm - diff/2 - overdrive/4})
rinp inp_source inp 100
rinn inn_source inn 100
cinp inp vss 2p
cinn inn vss 2p

* strobes of 50 ns, as the logic gives them, from a kit buffer's edge through 50 ohm
* the first comes at 200 ns, once the bias has started (at most 137 ns to 2 % drawn), since a
* decision taken while the reference still settles depends on the operating point that ngspice found.
* Against a first strobe at 300 ns it gave the same thresholds, and decision times within 0.011 ns,
* without mismatch and in samples 1 to 4 at tt, ss_cold and ff_hot.
vclk clk_source vss pulse(0 {vdd} 200n 50p 50p 50n 100n)
rclk clk_source clk 50

xdut vdd vss en ibp_cmp_i inp inn clk outp outn comparator
cload_p outp vss 5f
cload_n outn vss 5f

.control
set num_threads=1
save v(outp) v(outn)
let offset_mv = 0
let decision_ns = 0

* a search of 8 mV either side in six steps reads the threshold to 0.25 mV, and every whole
* millivolt is a step boundary, so no threshold is rounded across a limit in whole millivolts
foreach level 0.25 0.45
  alterparam cm = $level
  let low = -0.008
  let high = 0.008
  repeat 6
    let middle = (low + high) / 2
    alterparam diff = $&middle
    reset
    tran 0.2n 249n
    let outputs = v(outp) - v(outn)
    let last = length(outputs) - 1
    if outputs[last] > 0
      let high = middle
    else
      let low = middle
    end
  end
  let threshold = (low + high) / 2
  let threshold_mv = threshold * 1000
  echo offset at $level V: $&threshold_mv mV
  if abs(threshold_mv) > offset_mv
    let offset_mv = abs(threshold_mv)
  end
  if abs(threshold_mv) > 7.8
    echo the threshold lies outside the search range
    quit 1
  end

  * decision time for 1 mV above the threshold, after a decision 1 mV below it
  alterparam diff = $&threshold
  alterparam overdrive = 2m
  reset
  tran 0.2n 349n
  let outputs = v(outp) - v(outn)
  meas tran first find outputs at=248n
  meas tran flipped when outputs=0 rise=1 from=300n
  if first > 0
    echo the decision 1 mV below the threshold came out high
    quit 1
  end
  if (flipped - 300n) * 1e9 > decision_ns
    let decision_ns = (flipped - 300n) * 1e9
  end
  alterparam overdrive = 0
end
print offset_mv decision_ns
.endc
.end
