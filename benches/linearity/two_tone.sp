* intermodulation: tones at 7.5 and 10 MHz if, read over one 2.5 MHz period after 100 ns
.param f_lo=5.2g f_one=5.2075g f_two=5.21g incident=5m lo_start=1n low_setting=0
.include benches/linearity/receiver.inc
.include benches/linearity/two_tones.inc

.options reltol=1e-3 method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)
tran 0.2n 501n 0 2n
rusage time
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
wrdata two_tone.txt ip in qp qn
.endc
.end
