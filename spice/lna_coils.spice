.subckt lna_coils vdd vss en ibn ibp vocm rfp rfn outp outn low_gain
xcore vdd vss en ibn ibp vocm rfp rfn outp outn inp inn gatep gaten sourcep sourcen foldp foldn
+ drainp drainn low_gain lna

* gate coils, which with ls resonate c_gs at 5.2 ghz
xlgp inp gatep vss coil l=2.55n q=10
xlgn inn gaten vss coil l=2.55n q=10

* degeneration, g_m ls / c_gs near 50 ohm
xlsp sourcep vss vss coil l=0.9n q=10
xlsn sourcen vss vss coil l=0.9n q=10

* folding nodes, which feed m1 and m2. The dump segments' sources add their capacitance here, and
* the current into the mixers at 5.2 ghz peaks near 3.3 nh, 0.2% above 4 nh.
xlbp vdd foldp vss coil l=3.3n q=10
xlbn vdd foldn vss coil l=3.3n q=10

* output tanks, the dc path of m2. A tank resonant at the lo (7 nh) raised the running mixers'
* noise gain from 3.5 to 6.0 and the coupling between the channels from 0.05 to 4.4, since the
* rf nodes then carry charge from one channel's switches to the other's, so it stays inductive.
* The segmented cascode's drain capacitance tilted the model's channel to 1.1 dB at 3 nh, and
* 2.6 nh brings it back to 0.11 dB at tt.
xldp drainp vss vss coil l=2.6n q=10
xldn drainn vss vss coil l=2.6n q=10
.ends
