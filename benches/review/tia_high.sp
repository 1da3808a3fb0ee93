olarx wake-up with every tia node starting at vdd
.param supply_start=1 supply_ramp=1n en_edge=1n low_start=1 low_stop=2
.param en_start=10n lo_start=10u incident=0 f_rf=5.205g f_lo=5.2g
.param ready_from=10n settle_band=12m mean_start=2.6u mean_stop=3.0u
.include benches/receiver.inc

* start the tia inputs and outputs at the rail, as a floating power-down would leave them
.ic v(ip)={vdd} v(in)={vdd} v(qp)={vdd} v(qn)={vdd}
.ic v(xdut.xi.bbp)={vdd} v(xdut.xi.bbn)={vdd} v(xdut.xq.bbp)={vdd} v(xdut.xq.bbn)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn) v(ready) v(xdut.strobe) v(xdut.rf_p) v(xdut.rf_n) i(vdd)
+ v(xdut.ci0) v(xdut.ci1) v(xdut.ci2) v(xdut.ci3) v(xdut.ci4) v(xdut.ci5)
+ v(xdut.cq0) v(xdut.cq1) v(xdut.cq2) v(xdut.cq3) v(xdut.cq4) v(xdut.cq5)
tran 0.2n 3u 0 2n
rusage time
let points = length(time)
print points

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
