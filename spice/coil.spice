.subckt coil p m sub params: l=1n q=10 f=5.2g
* the series loss sets q at f, and the oxide and substrate scale with the coil's area, taken as proportional to l
.param rseries = {6.2831853*f*l/q}
.param coxide = {5e-6*l}
.param rsubstrate = {1e-6/l}

lseries p mid {l}
rloss mid m {rseries}

* port p to substrate
cox1 p s1 {coxide}
rsub1 s1 sub {rsubstrate}

* port m to substrate
cox2 m s2 {coxide}
rsub2 s2 sub {rsubstrate}
.ends coil
