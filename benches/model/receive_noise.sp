* model block: the i channel's input noise while receiving, with both channels' tias, dacs and
* comparators, and the running mixers' dc admittance from the receive block in place of the mixers
.include spice/lna_coils.spice

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias

* lna terminated, its outputs free, so that the bias carries its usual load
xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn low_gain lna_coils

* gain setting through 50 ohm: high gain at low_setting 0, low gain at 1
vlow_gain low_gain_source vss {low_setting*vdd}
rlow_gain low_gain_source low_gain 50
rrfp rfp vss 50
rrfn rfn vss 50

* both channels at mid-scale with the centring unit joined, comparators idle
xtia_i vdd vss bias_ok ibp_tia_i ibn_tia_i vocm bbip bbin ip in ip in tia
xdac_i vdd vss bias_ok ibp_dac_i b0 b0 b0 b0 b0 b5 centre bbip bbin dac
xcomparator_i vdd vss cmp_en ibp_cmp_i ip in strobe decision_i decision_n_i comparator
xtia_q vdd vss bias_ok ibp_tia_q ibn_tia_q vocm bbqp bbqn qp qn qp qn tia
xdac_q vdd vss bias_ok ibp_dac_q b0 b0 b0 b0 b0 b5 centre bbqp bbqn dac
xcomparator_q vdd vss cmp_en ibp_cmp_q qp qn strobe decision_q decision_n_q comparator
rcmp_en vdd cmp_en 1k
rcentre vdd centre 1k
rmsb vdd b5 1k
rstrobe strobe vss 1k
rlsb b0 vss 1k
cload_ip ip vss 2p
cload_in in vss 2p
cload_qp qp vss 2p
cload_qn qn vss 2p

* running mixers: each source draws half its channel's differential current from the p terminal
* and returns it into the n terminal. The coupling between the channels is not reciprocal (i
* drives q with one sign and q drives i with the other), so no resistor network can stand in for
* it. Controlled sources make no noise; the lna's noise is counted at rf.
gii bbip bbin bbip bbin {g_ii/2}
giq bbip bbin bbqp bbqn {g_iq/2}
gqi bbqp bbqn bbip bbin {g_qi/2}
gqq bbqp bbqn bbqp bbqn {g_qq/2}

isignal bbin bbip dc 0 ac 1

* klu gives wrong noise results
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(ip, in) isignal dec 20 100k 10meg
setplot previous
let receive_noise = inoise_spectrum^2
wrdata receive_noise.txt receive_noise
rusage time
.endc
