* compression: one tone 5 MHz above the lo, the gain read over one if period after 100 ns
.param f_lo=5.2g f_rf=5.205g incident=2m lo_start=1n low_setting=0
.include benches/linearity/receiver.inc

vrf_p rf_source_p 0 sin(0 {incident} {f_rf} {lo_start})
vrf_n rf_source_n 0 sin(0 {-incident} {f_rf} {lo_start})

.options reltol=1e-3 method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)
tran 0.2n 301n 0 2n
rusage time
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
wrdata compression.txt ip in qp qn
.endc
.end
