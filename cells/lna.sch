v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=ibn}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=ibp}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=vocm}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=rfp}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=rfn}
C {opin.sym} -400 -480 0 0 {name=p9 lab=outp}
C {opin.sym} -400 -440 0 0 {name=p10 lab=outn}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=inp}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=inn}
C {iopin.sym} -400 -320 0 0 {name=p13 lab=gatep}
C {iopin.sym} -400 -280 0 0 {name=p14 lab=gaten}
C {iopin.sym} -400 -240 0 0 {name=p15 lab=sourcep}
C {iopin.sym} -400 -200 0 0 {name=p16 lab=sourcen}
C {iopin.sym} -400 -160 0 0 {name=p17 lab=foldp}
C {iopin.sym} -400 -120 0 0 {name=p18 lab=foldn}
C {iopin.sym} -400 -80 0 0 {name=p19 lab=drainp}
C {iopin.sym} -400 -40 0 0 {name=p20 lab=drainn}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=Cinp model=cap_cmim w=26.16u l=26.16u m=2 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l11 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 0 -370 0 0 {name=l12 sig_type=std_logic lab=inp}
T {2 pf dc block, -j15 ohm taken up by lg} 30 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -500 0 0 {name=Rbp w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -530 0 0 {name=l13 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 100 -470 0 0 {name=l14 sig_type=std_logic lab=inp}
T {gate bias, 10 kohm, quiet beside 50 ohm} 130 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=Cexp model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l18 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 300 -270 0 0 {name=l19 sig_type=std_logic lab=sourcep}
T {c_gs near 280 ff with m1} 330 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M1p l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l20 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 380 -300 0 0 {name=l21 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 420 -270 0 0 {name=l22 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 420 -300 0 0 {name=l23 sig_type=std_logic lab=vss}
T {2.2 ma for g_m near 30 ms per side} 430 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M2p l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l30 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 580 -300 0 0 {name=l31 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 620 -270 0 0 {name=l32 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 620 -300 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {1 ma, 1/g_m small beside the lb tank} 630 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=Coutp model=cap_cmim w=25.46u l=25.46u m=2 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l37 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 800 -270 0 0 {name=l38 sig_type=std_logic lab=outp}
T {2 pf, small beside the mixer load} 830 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=Rhp w=0.5u l=57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l39 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 900 -270 0 0 {name=l40 sig_type=std_logic lab=outp}
T {30 kohm hold at v_icm, light beside the ld tank} 930 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=Cinn model=cap_cmim w=26.16u l=26.16u m=2 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l55 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1000 -370 0 0 {name=l56 sig_type=std_logic lab=inn}
T {2 pf dc block, -j15 ohm taken up by lg} 1030 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -500 0 0 {name=Rbn w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -530 0 0 {name=l57 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1100 -470 0 0 {name=l58 sig_type=std_logic lab=inn}
T {gate bias, 10 kohm, quiet beside 50 ohm} 1130 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=Cexn model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l62 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1300 -270 0 0 {name=l63 sig_type=std_logic lab=sourcen}
T {c_gs near 280 ff with m1} 1330 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=M1n l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l64 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1380 -300 0 0 {name=l65 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1420 -270 0 0 {name=l66 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 1420 -300 0 0 {name=l67 sig_type=std_logic lab=vss}
T {2.2 ma for g_m near 30 ms per side} 1430 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M2n l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l74 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1580 -300 0 0 {name=l75 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1620 -270 0 0 {name=l76 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 1620 -300 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {1 ma, 1/g_m small beside the lb tank} 1630 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=Coutn model=cap_cmim w=25.46u l=25.46u m=2 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 0 {name=l81 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 1800 -270 0 0 {name=l82 sig_type=std_logic lab=outn}
T {2 pf, small beside the mixer load} 1830 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -300 0 0 {name=Rhn w=0.5u l=57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -330 0 0 {name=l83 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1900 -270 0 0 {name=l84 sig_type=std_logic lab=outn}
T {30 kohm hold at v_icm, light beside the ld tank} 1930 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mbn l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l99 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 200 0 0 {name=l100 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 230 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l102 sig_type=std_logic lab=vss}
T {sets 2.2 ma in m1 from 10 ua} 30 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 200 0 0 {name=Cbn model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 150 170 0 0 {name=l103 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 150 230 0 0 {name=l104 sig_type=std_logic lab=vss}
T {rf ground for the bias resistors} 180 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mnoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l105 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 280 200 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 230 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {pulls m1 gates to vss when off} 330 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=Mbp l=0.13u w=0.87u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l110 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 520 230 0 0 {name=l111 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 520 200 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {sets 1 ma in m2 from 10 ua} 530 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 200 0 0 {name=Cbp model=cap_cmim w=25.46u l=25.46u m=2 spiceprefix=X}
C {lab_pin.sym} 650 170 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 230 0 0 {name=l114 sig_type=std_logic lab=ibp}
T {ac ground for the m2 gates} 680 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mpoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 230 0 0 {name=l117 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 820 200 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {pulls m2 gates to vdd when off} 830 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Menp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l120 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 230 0 0 {name=l121 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 200 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {enable inverter} 1030 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=Menn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l123 sig_type=std_logic lab=enb}
C {lab_pin.sym} 980 350 0 0 {name=l124 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 380 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 350 0 0 {name=l126 sig_type=std_logic lab=vss}
T {enable inverter} 1030 305 0 0 0.2 0.2 {}
