olarx power-down current with the routed trim logic, clock running and held
* Each run starts from a supply ramp, since the operating point at full supply with every block off
* fails with the drawn bias, and the transient that ngspice then starts from leaves the logic's
* latches at mid-rail, where they draw tens of uA that no chip would.
.param supply_start=0 supply_ramp=100n en_edge=1n low_start=1 low_stop=2
.param en_start=10u lo_start=10u incident=0 f_rf=5.205g f_lo=5.2g
.include benches/receiver_routed.inc

.control
set num_threads=1
save i(vdd)
tran 1n 1u 0 5n
meas tran running_current avg i(vdd) from=0.8u to=1u
let running_ua = -running_current * 1e6
set running = "$&running_ua"

* clk held low
alter @vclk[pulse] = [ 0 0 0 1n 1n 49n 100n ]
tran 1n 1u 0 5n
meas tran held_current avg i(vdd) from=0.8u to=1u
let held_ua = -held_current * 1e6

let idd_ua = $running
let clock_ua = $running - held_ua
print idd_ua clock_ua

* low_gain high once the supply is up
alterparam low_start=100n
reset
tran 1n 1u 0 5n
meas tran low_gain_current avg i(vdd) from=0.8u to=1u
let low_gain_ua = -low_gain_current * 1e6
print low_gain_ua
.endc
.end
