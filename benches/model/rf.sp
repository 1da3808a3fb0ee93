* model block: the lna's norton source, the mixers' input impedance with one phase on, the switch
* resistance and the lna's own noise
.include benches/channels.inc

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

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

* both mixers and tias, lo_ip on, fed from a current source across the rf nodes
xi vdd vss mixp mixn lo_ip lo_in bias_ok ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel
rholdp mixp vocm 1meg
rholdn mixn vocm 1meg
iinject_mixer mixn mixp dc 0 ac 1

vloip lo_ip_source vss {vdd}
vloin lo_in_source vss 0
vloqp lo_qp_source vss 0
vloqn lo_qn_source vss 0

* one switch on, alone, for its resistance
vswitch_gate switch_gate vss {vdd}
vswitch_rf switch_rf vss {input_cm + 1m}
vswitch_bb switch_bb vss {input_cm}
vswitch_other switch_other vss {input_cm}
xswitch vss switch_rf switch_other switch_gate vss switch_bb switch_other mixer

.param input_cm=0.35

* klu gives wrong noise results
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let switch_ohm = 1m / abs(i(vswitch_bb))
print switch_ohm

ac lin 49 5.0g 5.6g
let short_re = real(v(sense)) / 2
let short_im = imag(v(sense)) / 2
let mixer_re = real(v(mixp) - v(mixn))
let mixer_im = imag(v(mixp) - v(mixn))
wrdata rf_short.txt short_re short_im mixer_re mixer_im

alter vinput acmag=0
alter iinject_lna acmag=1
alter rterminalp resistance=1g
alter rterminaln resistance=1g
ac lin 49 5.0g 5.6g
let output_re = real(v(lnap) - v(lnan))
let output_im = imag(v(lnap) - v(lnan))
wrdata rf_output.txt output_re output_im

* third harmonic of the 5.2 ghz lo, where the switching mixer's harmonics see the lna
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
.endc
.end
