.subckt mirror vdd vss ibp out1 out2
XMB ibp ibp vdd vdd sg13_lv_pmos w=6.8u l=0.3u ng=1 m=1
XMT out1 ibp vdd vdd sg13_lv_pmos w=136u l=0.3u ng=16 m=1
XMD ibp ibp vdd vdd sg13_lv_pmos w=1u l=3u ng=1 m=8
XMU out2 ibp vdd vdd sg13_lv_pmos w=1u l=3u ng=1 m=1
XCF out1 out2 cap_cmim w=25.8u l=25.8u m=4
.ends
