olarx mixer switch on-resistance with lop high and lon low, and the charge that one lop edge draws
.param cm={0.3*vdd} test=5m

vground vss 0 0

* lop held at vdd for the operating point, then one 20 ps rising edge from vss in the transient
vlop lop_source vss dc {vdd} pulse(0 {vdd} 100p 20p 20p 1n 2n)
rlop lop_source lop 50
vlon lon_source vss 0
rlon lon_source lon 50

* rf terminals 5 mV above the baseband terminals, all near the tia's input common mode
vrfp rfp vss {cm + test}
vrfn rfn vss {cm + test}
vbbp bbp vss {cm}
vbbn bbn vss {cm}

xdut vss rfp rfn lop lon bbp bbn mixer

.control
set num_threads=1
op
let current_p = i(vbbp)
let current_n = i(vbbn)
if current_p <= 0 or current_n <= 0
  echo error: no current through an on switch
  quit 1
end
let on_p = (v(rfp) - v(bbp)) / current_p
let on_n = (v(rfn) - v(bbn)) / current_n
let on_ohm = on_p
if on_n > on_p
  let on_ohm = on_n
end
echo on-resistance $&on_p ohm from rfp to bbp and $&on_n ohm from rfn to bbn
print on_ohm

tran 1p 700p
let low = v(lop)[0]
let high = v(lop)[length(v(lop)) - 1]
if low > 0.01 * high or high < 0.99 * v(lop_source)[length(v(lop)) - 1]
  echo error: lop did not swing from vss to vdd
  quit 1
end
meas tran charge integ i(vlop) from=50p to=700p
let gate_ff = -charge / (high - low) * 1e15
print gate_ff
.endc
.end
