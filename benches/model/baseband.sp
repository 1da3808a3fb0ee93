* model block: the i channel's transimpedance into 2 pF with the mixer parked, its input-referred
* noise, the dac's output at every code, the parked switch resistance and the bias currents
.include benches/channels.inc

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

* lna terminated, driving both mixers
xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn low_gain lna_coils

* gain setting through 50 ohm: high gain at low_setting 0, low gain at 1
vlow_gain low_gain_source vss {low_setting*vdd}
rlow_gain low_gain_source low_gain 50
rrfp rfp vss 50
rrfn rfn vss 50
cpad1 rfp vss 80f
cpad2 rfn vss 80f

* i channel spelled out, with its bias currents sensed and the code from one source
xmixer_i vss mixp mixn lo_ip lo_in bbp bbn mixer
vsense_tia_p ibp_tia_i tia_ibp 0
vsense_tia_n tia_ibn ibn_tia_i 0
vsense_dac ibp_dac_i dac_ibp 0
vsense_comparator ibp_cmp_i comparator_ibp 0
xtia_i vdd vss bias_ok tia_ibp tia_ibn vocm bbp bbn ip in ip in tia
xdac_i vdd vss bias_ok dac_ibp c0 c1 c2 c3 c4 c5 vss bbp bbn dac
xcomparator_i vdd vss cmp_en comparator_ibp ip in strobe decision_i decision_n_i comparator
isignal bbn bbp dc 0 ac 1

* each code bit from one dc source, half a code away from the steps of floor()
vcode code vss 32
bc0 c0 vss v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bc1 c1 vss v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc2 c2 vss v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc3 c3 vss v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc4 c4 vss v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bc5 c5 vss v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

* lo parked at vdd/2, as during the trim
vloip lo_ip_source vss {vdd/2}
vloin lo_in_source vss {vdd/2}
vloqp lo_qp_source vss {vdd/2}
vloqn lo_qn_source vss {vdd/2}

* a parked mixer alone, its rf side held at the input common mode, for the noise gain
vpark_gate park_gate vss {vdd/2}
vpark_rf park_rf vss {input_cm}
rpark_rfp park_rf park_rfp 30k
rpark_rfn park_rf park_rfn 30k
vpark_bb park_bb vss {input_cm}
rpark_bbp park_bb park_bbp 1g
rpark_bbn park_bb park_bbn 1g
xpark vss park_rfp park_rfn park_gate park_gate park_bbp park_bbn mixer
ipark park_bbn park_bbp dc 0 ac 1

.param input_cm=0.35

* klu gives wrong noise results
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let tia_reference_ua = i(vsense_tia_p) * 1e6
let tia_return_ua = i(vsense_tia_n) * 1e6
let dac_reference_ua = i(vsense_dac) * 1e6
let comparator_reference_ua = i(vsense_comparator) * 1e6
let input_cm_v = (v(bbp) + v(bbn)) / 2
let output_cm_v = (v(ip) + v(in)) / 2
let preamp_cm_v = (v(xcomparator_i.lm) + v(xcomparator_i.lp)) / 2
print tia_reference_ua tia_return_ua dac_reference_ua comparator_reference_ua input_cm_v output_cm_v preamp_cm_v

* code 0 and each bit alone give every level by superposition, and the codes about mid-scale
* give the comparator's preamplifier gain
foreach code 0 1 2 4 8 16 32 31 33
  alter vcode dc = $code
  op
  let output_mv = (v(ip) - v(in)) * 1e3
  let preamp_mv = (v(xcomparator_i.lm) - v(xcomparator_i.lp)) * 1e3
  echo output_mv_$code = $&output_mv
  echo preamp_mv_$code = $&preamp_mv
end
alter vcode dc = 32

ac dec 10 100k 100meg
let transimpedance_re = real(v(ip) - v(in))
let transimpedance_im = imag(v(ip) - v(in))
let input_re = real(v(bbp) - v(bbn))
let input_im = imag(v(bbp) - v(bbn))
let park_re = real(v(park_bbp) - v(park_bbn))
let park_im = imag(v(park_bbp) - v(park_bbn))
wrdata baseband_ac.txt transimpedance_re transimpedance_im input_re input_im park_re park_im

ac lin 1 5.2g 5.2g
let input_re = real(v(bbp) - v(bbn))
let input_im = imag(v(bbp) - v(bbn))
wrdata baseband_rf.txt input_re input_im

noise v(ip, in) isignal dec 10 1meg 10meg
setplot previous
let tia_noise = inoise_spectrum^2
wrdata baseband_noise.txt tia_noise
.endc
.end
