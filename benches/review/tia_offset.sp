olarx tia input-referred offset, the loop closed by r_f as in the channel and 200 ohm across the inputs

vdd vdd 0 {vdd}
vground vss 0 0
ven en_source 0 {vdd}
ren en_source en 50

xbias vdd vss en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias

* i channel without its mixer, the dac at mid-scale so that the inputs sit at the receiver's common mode
xtia vdd vss bias_ok ibp_tia_i ibn_tia_i vocm inp inn outp outn outp outn tia
xdac vdd vss bias_ok ibp_dac_i b0 b0 b0 b0 b0 b5 centre inp inn dac
rcentre vdd centre 1k
rmsb vdd b5 1k
rlsb b0 vss 1k
cload_p outp vss 2p
cload_n outn vss 2p

* The 200 ohm across the inputs raises the noise gain to about 19, short of 21 by the loop gain. The plain
* resistor in series opens it for a second operating point, whose difference cancels the
* current-type offsets.
xsource inp source_mid vss rppd w=2u l=1.27u b=0
vsignal source_mid source_break dc 0 ac 0
rbreak source_break inn 1m

.control
set num_threads=1

op
let offset_mv = (v(outp) - v(outn)) * 1e3
set closed = "$&offset_mv"

* The loop gain is finite, so the noise gain comes from the signal gain and the measured
* source and feedback resistances rather than from 1 + 2 r_f / 200.
alter vsignal acmag = 1
ac lin 1 1k 1k
let current = i(vsignal)
let source_r = abs(real((v(inp) - v(source_mid)) / current))
let feedback_r = abs(real((v(inp) - v(outn) - v(inn) + v(outp)) / current))
let signal_gain = abs(real(v(outp) - v(outn)))
let noise_gain = signal_gain * (source_r + feedback_r) / feedback_r
set closed_gain = "$&noise_gain"
alter vsignal acmag = 0

alter rbreak = 1g
op
let open_offset_mv = (v(outp) - v(outn)) * 1e3

let offset_mv = $closed
let noise_gain = $closed_gain
let input_offset_mv = ($closed - open_offset_mv) / ($closed_gain - 1)
print offset_mv open_offset_mv noise_gain input_offset_mv
.endc
.end
