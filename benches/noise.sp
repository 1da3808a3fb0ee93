olarx noise: lna noise figure at 5.2 ghz loaded by both channels, in each setting
.param low_setting=0
.include benches/channels.inc

* supplies and enable
vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

* floating differential source, 100 ohm in all, pad allowance on each pin
* the source resistors are noiseless, so the input-referred noise is the lna's own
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

* differential current into the mixers, 1 v per ampere at the output node
rsensep lnap mixp 1 noisy=0
rsensen lnan mixn 1 noisy=0
esensep half vss lnap mixp 1
esensen differential half mixn lnan 1

xi vdd vss mixp mixn lo_ip lo_in bias_ok ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel

* lo_ip held high, every other phase low
vloip lo_ip_source vss {vdd}
vloin lo_in_source vss 0
vloqp lo_qp_source vss 0
vloqn lo_qn_source vss 0

* klu gives wrong noise results
.options sparse

.control
set num_threads=1
* 5.0 to 5.5 ghz in 25 mhz steps, so that 5.2 ghz is the ninth point
noise v(differential) vinput lin 21 5.0g 5.5g
setplot previous
let density = inoise_spectrum^2
if length(density) < 21 or vecmin(density) <= 0
  echo noise analysis gave no input-referred density
  quit 1
end
let figure_db = 10*log10(1 + density/(4*1.380649e-23*290*100))
let nf_db = figure_db[8]
print nf_db
set wr_singlescale
set wr_vecnames
wrdata noise.txt figure_db

* low setting
alterparam low_setting=1
reset
noise v(differential) vinput lin 21 5.0g 5.5g
setplot previous
let density_low_gain = inoise_spectrum^2
if length(density_low_gain) < 21 or vecmin(density_low_gain) <= 0
  echo noise analysis in the low setting gave no input-referred density
  quit 1
end
let figure_low_gain_db = 10*log10(1 + density_low_gain/(4*1.380649e-23*290*100))
let low_gain_nf_db = figure_low_gain_db[8]
print low_gain_nf_db
.endc

.end
