* model block: both mixers switching, fed by the lna's norton source and loaded by the tias' input
* impedance, each as a network fitted by the model to the other block runs
.include benches/lo.inc

vsupply vdd 0 {vdd}
vground vss 0 0
vhold hold vss {input_cm}

* lna: norton currents of an upper and a lower sideband tone, with its output impedance as a
* parallel rlc, held at the input common mode
irf rfn rfp dc 0 sin(0 {source_current} {f_rf} {lo_start})
irf_lower rfn rfp dc 0 sin(0 {lower_current} {f_lower} {lo_start})
rsource rfp rfn {source_r}
lsource rfp rfn {source_l}
csource rfp rfn {source_c}
rholdp rfp hold {hold_r}
rholdn rfn hold {hold_r}

rlo_ip lo_ip_source lo_ip 50
rlo_qp lo_qp_source lo_qp 50
rlo_in lo_in_source lo_in 50
rlo_qn lo_qn_source lo_qn 50
xmixer_i vss rfp rfn lo_ip lo_in bbip bbin mixer
xmixer_q vss rfp rfn lo_qp lo_qn bbqp bbqn mixer

* tia inputs: the measured impedance at the intermediate frequency, with the rf bypass beside it.
* The sense takes the whole current into the input, as the tia's transimpedance counts it.
.subckt baseband node hold
vsense node input 0
cbypass input 0 {baseband_c}
rinput input series {baseband_r}
linput series hold {baseband_l}
.ends
xbbip bbip hold baseband
xbbin bbin hold baseband
xbbqp bbqp hold baseband
xbbqn bbqn hold baseband

.options reltol=1e-3 method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(v.xbbip.vsense) i(v.xbbin.vsense) i(v.xbbqp.vsense) i(v.xbbqn.vsense) v(rfp) v(rfn)
tran 0.2n 301n 0 2n
let baseband_i = (i(v.xbbip.vsense) - i(v.xbbin.vsense)) / 2
let baseband_q = (i(v.xbbqp.vsense) - i(v.xbbqn.vsense)) / 2
let rf = v(rfp) - v(rfn)
wrdata mixer.txt baseband_i baseband_q rf
.endc
.end
