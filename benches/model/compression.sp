* model block: the lna's fundamental current into both running mixers against the incident wave,
* one tone at the lo frequency stepped through geometric levels within one transient
.include benches/lo.inc
.include spice/lna_coils.spice

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias

* level k of count from smallest to largest, reached by a tanh edge a delay after its window starts.
* The first window follows the lo's start by a lead, since the start settles slower than a step.
.param window={settle + periods * tlo}
.param delay={5 * rise}
.param ratio={ln(largest / smallest) / (count - 1)}
.func place(t) {(t - lo_start - lead - delay) / window}
.func stair(t) {floor(place(t) + 0.5) + 0.5 * tanh((place(t) - floor(place(t) + 0.5)) * window / rise) - 0.5}
.func level(t) {smallest * exp(ratio * min(max(stair(t), 0), count - 1))}

* rf source, 100 ohm differential with the pad allowance, phased as the receiver's benches
brf_p rf_source_p 0 v = {level(time) * sin(2 * pi * f_rf * (time - lo_start))}
brf_n rf_source_n 0 v = {-level(time) * sin(2 * pi * f_rf * (time - lo_start))}
rrf_p rf_source_p rfp 50
rrf_n rf_source_n rfn 50
cpad_p rfp 0 80f
cpad_n rfn 0 80f

* lna outputs sensed into both mixers
xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn lnap lnan low_gain lna_coils

* gain setting through 50 ohm: high gain at low_setting 0, low gain at 1
vlow_gain low_gain_source vss {low_setting*vdd}
rlow_gain low_gain_source low_gain 50
vsense_p lnap mixp 0
vsense_n lnan mixn 0

rlo_ip lo_ip_source lo_ip 50
rlo_qp lo_qp_source lo_qp 50
rlo_in lo_in_source lo_in 50
rlo_qn lo_qn_source lo_qn 50
xmixer_i vss mixp mixn lo_ip lo_in bbip bbin mixer
xmixer_q vss mixp mixn lo_qp lo_qn bbqp bbqn mixer

* tia inputs at dc, where the tone at the lo puts the baseband: their resistance with the rf
* bypass. The series inductance of the intermediate frequency is left out, since with the bypass
* it rings for about 100 ns after each step and holds no dc voltage.
vhold hold vss {input_cm}
.subckt baseband node hold
cbypass node 0 {baseband_c}
rinput node hold {baseband_r}
.ends
xbbip bbip hold baseband
xbbin bbin hold baseband
xbbqp bbqp hold baseband
xbbqn bbqn hold baseband

* the run ends a delay after the last window, where the next edge would start, so that rounding in
* the stop time never cuts the last read short
.csparam stop={lo_start + lead + count * window + delay}
.csparam largest_step={max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense_p) i(vsense_n)
tran 1p $&stop 0 $&largest_step
rusage time
let current = (i(vsense_p) - i(vsense_n)) / 2
wrdata compression.txt current
.endc
