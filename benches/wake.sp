olarx wake-up and offset trim with the lo parked
.param supply_start=1 supply_ramp=1n en_edge=1n low_start=1 low_stop=2
.param en_start=10n lo_start=10u incident=0 f_rf=5.205g f_lo=5.2g
.param ready_from=10n settle_band=12m mean_start=1.8u mean_stop=2.2u
.include benches/receiver.inc

.control
set num_threads=1

* trtol 7 in place of the 1 that the logic's xspice devices impose. Against trtol 1 in mismatch
* samples 1 and 2 at tt it gave the same offsets before and after trim to 0.1 uV and the same ready,
* with 3,216 and 3,234 time points against 4,511 and 4,467.
set xtrtol=7

* the record ends at 2.2 us in place of 3 us: over the 84 runs of the ci run of commit bad3418,
* each channel's mean over 1.8 to 2.2 us equals that over 2.6 to 3.0 us to within 1 nV
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn) v(ready) v(xdut.strobe) v(xdut.rf_p) v(xdut.rf_n) i(vdd)
+ v(xdut.ci0) v(xdut.ci1) v(xdut.ci2) v(xdut.ci3) v(xdut.ci4) v(xdut.ci5)
+ v(xdut.cq0) v(xdut.cq1) v(xdut.cq2) v(xdut.cq3) v(xdut.cq4) v(xdut.cq5)
tran 0.2n 2.2u 0 2n
rusage time
let points = length(time)
print points

* supply current while the comparators are enabled and once ready has shut them down
meas tran trim_current avg i(vdd) from=1.0u to=1.2u
meas tran receive_current avg i(vdd) from=1.8u to=2.2u
let trim_ma = -trim_current * 1e3
let receive_ma = -receive_current * 1e3
print trim_ma receive_ma

let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
let ready = v(ready)
let strobe = v(xdut.strobe)
let rf_p = v(xdut.rf_p)
let rf_n = v(xdut.rf_n)
let ci0 = v(xdut.ci0)
let ci1 = v(xdut.ci1)
let ci2 = v(xdut.ci2)
let ci3 = v(xdut.ci3)
let ci4 = v(xdut.ci4)
let ci5 = v(xdut.ci5)
let cq0 = v(xdut.cq0)
let cq1 = v(xdut.cq1)
let cq2 = v(xdut.cq2)
let cq3 = v(xdut.cq3)
let cq4 = v(xdut.cq4)
let cq5 = v(xdut.cq5)
wrdata wake.txt ip in qp qn ready strobe rf_p rf_n ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
.endc
.end
