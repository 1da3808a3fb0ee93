olarx conversion after its own wake-up and trim
.param supply_start=1 supply_ramp=1n en_edge=1n low_start=1 low_stop=2
.param en_start=10n lo_start=2u incident=2m f_rf=5.205g f_lo=5.2g
.param settle=100n record=200n
.include benches/receiver.inc

* the default tolerance is enough for a gain read from tens of mV, and trapezoidal integration
* needs about a third of gear's steps once the lo runs
.options reltol=1e-3 method=trap

.control
set num_threads=1

* trtol 7 in place of the 1 that the logic's xspice devices impose. Against trtol 1 at tt, on the
* circuit of commit 1818ba9, it took 39,214 time points and 541 s against 95,759 and 1,308 s, moved
* the gain by -0.085 dB and each channel's mean output by at most 0.34 mV, and left ready at 1.301 us.
set xtrtol=7

set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn) v(ready) v(vdd) i(vdd)
tran 0.2n 2.3u 0 2n
rusage time
let points = length(time)
print points

meas tran supply_current avg i(vdd) from=2.1u to=2.3u
let power_mw = -supply_current * mean(v(vdd)) * 1e3
print power_mw

let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
let ready = v(ready)
wrdata chain.txt ip in qp qn ready
.endc
.end
