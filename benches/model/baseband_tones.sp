* model block: the i channel's output against current at the intermediate frequency, driven through
* the running mixers' conductance with no lo. One transient steps two tones through their levels
* and then a single tone through its own.
.include spice/lna_coils.spice

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias

* lna terminated, its outputs free, so that the bias carries its usual load. The q channel is
* left out: with it, the outputs moved by 0.02 dB at most and the run took twice as long.
xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn lnap lnan low_gain lna_coils

* gain setting through 50 ohm: high gain at low_setting 0, low gain at 1
vlow_gain low_gain_source vss {low_setting*vdd}
rlow_gain low_gain_source low_gain 50
rrfp rfp vss 50
rrfn rfn vss 50

* mid-scale code with the centring unit joined, comparator enabled and idle
rcmp_en vdd cmp_en 1k
rcentre vdd centre 1k
rmsb vdd b5 1k
rstrobe strobe vss 1k
rlsb b0 vss 1k
cload_ip ip vss 2p
cload_in in vss 2p

* i channel, its inputs sensed
xtia_i vdd vss bias_ok ibp_tia_i ibn_tia_i vocm bbip bbin ip in ip in tia
xdac_i vdd vss bias_ok ibp_dac_i b0 b0 b0 b0 b0 b5 centre bbip bbin dac
xcomparator_i vdd vss cmp_en ibp_cmp_i ip in strobe decision_i decision_n_i comparator
vsense_p drive_p bbip 0
vsense_n drive_n bbin 0

* running mixers as their differential conductance, with the norton current of the tones
rmixers drive_p drive_n {2 / g_ii}

* window k holds level k, reached by a tanh edge a delay after the window starts. The two tones'
* levels come first, so that none follows the single tone at the lower product's frequency, and
* then the single tone's.
.param delay={5 * rise}
.param window={settle + record}
.param double_ratio={ln(double_largest / double_smallest) / (double_count - 1)}
.param single_ratio={ln(single_largest / single_smallest) / (single_count - 1)}
.func place(t) {(t - delay) / window}
.func stair(t) {floor(place(t) + 0.5) + 0.5 * tanh((place(t) - floor(place(t) + 0.5)) * window / rise) - 0.5}
.func slot(t) {min(max(stair(t), 0), double_count + single_count - 1)}
.func double_level(t) {double_smallest * exp(double_ratio * min(slot(t), double_count - 1))}
.func single_level(t) {single_smallest * exp(single_ratio * max(slot(t) - double_count, 0))}
.func share(t) {min(max(slot(t) - double_count + 1, 0), 1)}
bsignal drive_n drive_p i = {(1 - share(time)) * double_level(time)
+ * (sin(2 * pi * f_low * time) + sin(2 * pi * f_high * time))
+ + share(time) * single_level(time) * sin(2 * pi * f_single * time)}

.csparam stop={(double_count + single_count) * window}
.csparam largest_step={max_step}

* the smallest third-order products lie 100 dB below their tones
.options reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ip) v(in) i(vsense_p) i(vsense_n)
tran 1n $&stop 0 $&largest_step
rusage time
let output = v(ip) - v(in)
let current = (i(vsense_p) - i(vsense_n)) / 2
wrdata baseband_tones.txt output current
.endc
