.subckt channel vdd vss rfp rfn lop lon en ibp_tia ibn_tia ibp_dac ibp_cmp vocm
+ b0 b1 b2 b3 b4 b5 centre strobe cmp_en outp outn decision
xmixer vss rfp rfn lop lon bbp bbn mixer
xtia vdd vss en ibp_tia ibn_tia vocm bbp bbn outp outn outp outn tia
xdac vdd vss en ibp_dac b0 b1 b2 b3 b4 b5 centre bbp bbn dac
xcomparator vdd vss cmp_en ibp_cmp outp outn strobe decision decision_n comparator
.ends
