* channel shape: three tones of one sideband at 2.5, 5 and 10 MHz from the lo, read in 400 ns
* windows from the lo's start; sideband=-1 puts them below the lo
.param f_lo=5.2g sideband=1 incident=2m lo_start=1n low_setting=0
.include benches/linearity/receiver.inc

vrf_p1 rf_source_p tone_p1 sin(0 {incident} {f_lo + sideband*2.5meg} {lo_start})
vrf_p2 tone_p1 tone_p2 sin(0 {incident} {f_lo + sideband*5meg} {lo_start})
vrf_p3 tone_p2 0 sin(0 {incident} {f_lo + sideband*10meg} {lo_start})
vrf_n1 rf_source_n tone_n1 sin(0 {-incident} {f_lo + sideband*2.5meg} {lo_start})
vrf_n2 tone_n1 tone_n2 sin(0 {-incident} {f_lo + sideband*5meg} {lo_start})
vrf_n3 tone_n2 0 sin(0 {-incident} {f_lo + sideband*10meg} {lo_start})

.options reltol=1e-3 method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)
tran 0.2n 651n 0 2n
rusage time
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
wrdata channel.txt ip in qp qn
.endc
.end
