* model block: the lna alone in the low setting, its norton source, output impedance and own noise
* as the rf block reads them, without the mixers and tias that the rf block carries for the static
* share and the switch resistance. At tt with low_gain high its tables matched the rf block's
* within 4 ppm, in under a second against 12 s.
.include spice/lna_coils.spice

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias

* lna from a floating 100 ohm source, outputs into 1 ohm terminations
vinput drive_p drive_n dc 0 ac 1
rsourcep drive_p rfp 50 noisy=0
rsourcen drive_n rfn 50 noisy=0
rfloat drive_n vss 1g noisy=0
cpad1 rfp vss 80f
cpad2 rfn vss 80f
xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn lnap lnan low_gain lna_coils

* gain setting through 50 ohm: high gain at low_setting 0, low gain at 1
vlow_gain low_gain_source vss {low_setting*vdd}
rlow_gain low_gain_source low_gain 50

vterminal terminal vss {input_cm}
rterminalp lnap terminal 1 noisy=0
rterminaln lnan terminal 1 noisy=0
iinject_lna lnan lnap dc 0 ac 0
esense sense vss lnap lnan 1

.param input_cm=0.35

* klu gives wrong noise results
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 49 5.0g 5.6g
let short_re = real(v(sense)) / 2
let short_im = imag(v(sense)) / 2
wrdata rf_short.txt short_re short_im

alter vinput acmag=0
alter iinject_lna acmag=1
alter rterminalp resistance=1g
alter rterminaln resistance=1g
ac lin 49 5.0g 5.6g
let output_re = real(v(lnap) - v(lnan))
let output_im = imag(v(lnap) - v(lnan))
wrdata rf_output.txt output_re output_im

ac lin 1 15.6g 15.6g
let output_re = real(v(lnap) - v(lnan))
let output_im = imag(v(lnap) - v(lnan))
wrdata rf_harmonic.txt output_re output_im

alter iinject_lna acmag=0
alter rterminalp resistance=1
alter rterminaln resistance=1
noise v(sense) vinput lin 49 5.0g 5.6g
setplot previous
let lna_noise = inoise_spectrum^2
wrdata rf_noise.txt lna_noise
rusage time
.endc
.end
