olarx power-down current with the clock running
.param supply_start=1 supply_ramp=1n en_edge=1n
.param en_start=10u lo_start=10u incident=0 f_rf=5.205g f_lo=5.2g
.include benches/receiver.inc

.control
set num_threads=1
save i(vdd)
tran 1n 1u 0 5n
meas tran supply_current avg i(vdd) from=0.8u to=1u
let idd_ua = -supply_current * 1e6
print idd_ua
.endc
.end
