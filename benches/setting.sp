olarx change of gain setting while receiving, trimmed with the lo parked in the high setting
.param supply_start=1 supply_ramp=1n en_edge=1n
.param en_start=10n lo_start=1.5u incident=0 f_rf=5.205g f_lo=5.2g
.param park_start=1.4u settle=50n record=20n dwell=90n
.param low_start=1.57u low_stop=1.66u
.include benches/receiver.inc

* the high setting is read over the record that follows the receive deck's settling time. low_gain
* rises at low_start and falls at low_stop, and each setting's final mean is the mean over the last
* record of its dwell. Each settling time runs from the start of its edge to the end of the first
* lo period after which every period's mean stays within 1 mV of that final mean. A whole period
* takes out the lo's ripple, so the means show the transient alone. The dwell less the record,
* 70 ns, is the longest settling time that the run can read, and a longer one fails the bench.
.options reltol=1e-3 method=trap
.csparam stop={low_stop + dwell}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trtol 7 in place of the 1 that the logic's xspice devices impose, as in the other receiver decks
set xtrtol=7

save v(ip) v(in) v(qp) v(qn) v(ready) v(low_gain)
tran 0.2n $&stop 0 2n
rusage time
let points = length(time)
print points

let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
let ready = v(ready)
let low_gain = v(low_gain)
wrdata setting.txt ip in qp qn ready low_gain
.endc
.end
