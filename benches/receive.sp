olarx offset while receiving, lo started after ready with no tone
.param supply_start=1 supply_ramp=1n en_edge=1n low_start=1 low_stop=2
.param en_start=10n lo_start=1.5u incident=0 f_rf=5.205g f_lo=5.2g
.param park_start=1.4u settle=50n record=20n
.include benches/receiver.inc

* ready rises near 1.29 us at every corner, the parked window follows it by 110 ns, and the mean
* output while receiving settled to within 0.05 mV of its final value 50 ns after the lo started
* in mismatch samples 1 and 2 at tt, on the circuit of commit 1818ba9. Over the 16 samples of the
* ci run of commit 916b16e, the mean from 50 to 70 ns differs from that to 100 ns by at most 0.022 mV.
.options reltol=1e-3 method=trap
.csparam stop={lo_start + settle + record}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trtol 7 in place of the 1 that the logic's xspice devices impose. Against trtol 1 it moved each
* channel's mean output by at most 0.26 mV in mismatch samples 1 and 2 at tt (12.65 against
* 12.69 mV in the worse channel), with less than half the time points once the lo runs.
set xtrtol=7

* the antenna nodes, for the lo that leaks back into the source
save v(ip) v(in) v(qp) v(qn) v(ready) v(rfp) v(rfn)
tran 0.2n $&stop 0 2n
rusage time
let points = length(time)
print points

let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
let ready = v(ready)
let rfp = v(rfp)
let rfn = v(rfn)
wrdata receive.txt ip in qp qn ready rfp rfn
.endc
.end
