.subckt lna_coils vdd vss en ibn ibp vocm rfp rfn outp outn
xcore vdd vss en ibn ibp vocm rfp rfn outp outn inp inn gatep gaten sourcep sourcen foldp foldn
+ drainp drainn lna

* gate coils, which with ls resonate c_gs at 5.2 ghz
xlgp inp gatep vss coil l=2.55n q=10
xlgn inn gaten vss coil l=2.55n q=10

* degeneration, g_m ls / c_gs near 50 ohm
xlsp sourcep vss vss coil l=0.9n q=10
xlsn sourcen vss vss coil l=0.9n q=10

* folding nodes, which feed m1 and m2
xlbp vdd foldp vss coil l=4n q=10
xlbn vdd foldn vss coil l=4n q=10

* output tanks, the dc path of m2, resonant with the drain's capacitance near 5.25 ghz. A tank that
* is not real at the lo divides the current between the lna and the mixers differently on the two
* sidebands, which tilted the gain across the channel with 3 nh.
xldp drainp vss vss coil l=7n q=10
xldn drainn vss vss coil l=7n q=10
.ends
