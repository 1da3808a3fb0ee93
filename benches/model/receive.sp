* model block: the lna and both mixers with the lo running, the baseband terminals held at the
* tia's input common mode, stepped by a small differential voltage on one channel at a time
.include benches/lo.inc
.include spice/lna_coils.spice

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias

* lna terminated, driving both mixers
xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn low_gain lna_coils

* gain setting through 50 ohm: high gain at low_setting 0, low gain at 1
vlow_gain low_gain_source vss {low_setting*vdd}
rlow_gain low_gain_source low_gain 50
rrfp rfp vss 50
rrfn rfn vss 50
cpad1 rfp vss 80f
cpad2 rfn vss 80f

rlo_ip lo_ip_source lo_ip 50
rlo_qp lo_qp_source lo_qp 50
rlo_in lo_in_source lo_in 50
rlo_qn lo_qn_source lo_qn 50
xmixer_i vss mixp mixn lo_ip lo_in bbip bbin mixer
xmixer_q vss mixp mixn lo_qp lo_qn bbqp bbqn mixer

* held terminals: +step and -step on i, then on q, each for one window
.param window={settle + periods * tlo}
.param edge=20p
.csparam largest={max_step}
.param w1={lo_start + window}
.param w2={lo_start + 2 * window}
.param w3={lo_start + 3 * window}
vbbip bbip vss pwl(0 {input_cm + step/2} {w1} {input_cm + step/2} {w1 + edge} {input_cm - step/2}
+ {w2} {input_cm - step/2} {w2 + edge} {input_cm})
vbbin bbin vss pwl(0 {input_cm - step/2} {w1} {input_cm - step/2} {w1 + edge} {input_cm + step/2}
+ {w2} {input_cm + step/2} {w2 + edge} {input_cm})
vbbqp bbqp vss pwl(0 {input_cm} {w2} {input_cm} {w2 + edge} {input_cm + step/2}
+ {w3} {input_cm + step/2} {w3 + edge} {input_cm - step/2})
vbbqn bbqn vss pwl(0 {input_cm} {w2} {input_cm} {w2 + edge} {input_cm - step/2}
+ {w3} {input_cm - step/2} {w3 + edge} {input_cm + step/2})

.csparam stop={lo_start + windows * window + edge}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vbbip) i(vbbin) i(vbbqp) i(vbbqn)
tran 1p $&stop 0 $&largest
rusage time
let bbip = -i(vbbip)
let bbin = -i(vbbin)
let bbqp = -i(vbbqp)
let bbqn = -i(vbbqn)
wrdata receive.txt bbip bbin bbqp bbqn
.endc
