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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M2p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l30 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 580 -300 0 0 {name=l31 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 620 -270 0 0 {name=l32 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 620 -300 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {segment 1 of 8, always to the output} 630 -345 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M2n l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l74 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1580 -300 0 0 {name=l75 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1620 -270 0 0 {name=l76 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 1620 -300 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {segment 1 of 8, always to the output} 1630 -345 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=Mbp l=0.13u w=18.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l110 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 520 230 0 0 {name=l111 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 520 200 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {210 ua sets 1.1 ma in the eight segments} 530 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 200 0 0 {name=Cbp model=cap_cmim w=25.46u l=25.46u m=2 spiceprefix=X}
C {lab_pin.sym} 650 170 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 230 0 0 {name=l114 sig_type=std_logic lab=ibp}
T {ac ground for the fixed segment's gate} 680 155 0 0 0.2 0.2 {}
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
C {ipin.sym} -400 0 0 0 {name=p21 lab=low_gain}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M2p_steered l=0.13u w=84u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l200 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 630 0 0 {name=l201 sig_type=std_logic lab=drainp}
C {lab_pin.sym} -20 600 0 0 {name=l202 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 20 600 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {segments 2 to 8 to the output, high gain} 30 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M3p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l204 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 320 630 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {segment 1's dump, always off} 330 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M3p_steered l=0.13u w=84u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l208 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 620 630 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l210 sig_type=std_logic lab=gate_dump}
C {lab_pin.sym} 620 600 0 0 {name=l211 sig_type=std_logic lab=vdd}
T {segments 2 to 8 to vss, low gain} 630 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M2n_steered l=0.13u w=84u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l212 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1020 630 0 0 {name=l213 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 980 600 0 0 {name=l214 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 1020 600 0 0 {name=l215 sig_type=std_logic lab=vdd}
T {segments 2 to 8 to the output, high gain} 1030 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M3n l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l216 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1320 630 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 600 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 600 0 0 {name=l219 sig_type=std_logic lab=vdd}
T {segment 1's dump, always off} 1330 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M3n_steered l=0.13u w=84u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l220 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1620 630 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l222 sig_type=std_logic lab=gate_dump}
C {lab_pin.sym} 1620 600 0 0 {name=l223 sig_type=std_logic lab=vdd}
T {segments 2 to 8 to vss, low gain} 1630 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=Mbs l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l224 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 880 0 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 850 0 0 {name=l226 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 850 0 0 {name=l227 sig_type=std_logic lab=vss}
T {200 ua into the cascode diode, which takes back a switched line's charge within 20 ns at ss_cold} 30 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 850 0 0 {name=Cgate_out model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 300 820 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 880 0 0 {name=l229 sig_type=std_logic lab=gate_out}
T {1 pf bypass of the switched output gates} 330 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 850 0 0 {name=Cgate_dump model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 820 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 880 0 0 {name=l231 sig_type=std_logic lab=gate_dump}
T {1 pf bypass of the switched dump gates} 630 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Mlow_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l233 sig_type=std_logic lab=low_gain_b}
C {lab_pin.sym} -20 1100 0 0 {name=l234 sig_type=std_logic lab=low_gain}
C {lab_pin.sym} 20 1100 0 0 {name=l235 sig_type=std_logic lab=vdd}
T {low_gain inverter} 30 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=Mlow_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l236 sig_type=std_logic lab=low_gain_b}
C {lab_pin.sym} 20 1280 0 0 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1250 0 0 {name=l238 sig_type=std_logic lab=low_gain}
C {lab_pin.sym} 20 1250 0 0 {name=l239 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=Mout_nand_en_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1130 0 0 {name=l241 sig_type=std_logic lab=out_off}
C {lab_pin.sym} 280 1100 0 0 {name=l242 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 1100 0 0 {name=l243 sig_type=std_logic lab=vdd}
T {out_off = not (en and not low_gain)} 330 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=Mout_nand_low_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1130 0 0 {name=l245 sig_type=std_logic lab=out_off}
C {lab_pin.sym} 480 1100 0 0 {name=l246 sig_type=std_logic lab=low_gain_b}
C {lab_pin.sym} 520 1100 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=Mout_nand_en_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l248 sig_type=std_logic lab=out_off}
C {lab_pin.sym} 320 1280 0 0 {name=l249 sig_type=std_logic lab=out_middle}
C {lab_pin.sym} 280 1250 0 0 {name=l250 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 1250 0 0 {name=l251 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=Mout_nand_low_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l252 sig_type=std_logic lab=out_middle}
C {lab_pin.sym} 320 1430 0 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l254 sig_type=std_logic lab=low_gain_b}
C {lab_pin.sym} 320 1400 0 0 {name=l255 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=Mout_on_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1130 0 0 {name=l257 sig_type=std_logic lab=out_on}
C {lab_pin.sym} 680 1100 0 0 {name=l258 sig_type=std_logic lab=out_off}
C {lab_pin.sym} 720 1100 0 0 {name=l259 sig_type=std_logic lab=vdd}
T {out_on} 730 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1250 0 0 {name=Mout_on_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1220 0 0 {name=l260 sig_type=std_logic lab=out_on}
C {lab_pin.sym} 720 1280 0 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1250 0 0 {name=l262 sig_type=std_logic lab=out_off}
C {lab_pin.sym} 720 1250 0 0 {name=l263 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=Mdump_nand_en_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1130 0 0 {name=l265 sig_type=std_logic lab=dump_off}
C {lab_pin.sym} 980 1100 0 0 {name=l266 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 1100 0 0 {name=l267 sig_type=std_logic lab=vdd}
T {dump_off = not (en and low_gain)} 1030 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=Mdump_nand_low_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1130 0 0 {name=l269 sig_type=std_logic lab=dump_off}
C {lab_pin.sym} 1180 1100 0 0 {name=l270 sig_type=std_logic lab=low_gain}
C {lab_pin.sym} 1220 1100 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=Mdump_nand_en_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l272 sig_type=std_logic lab=dump_off}
C {lab_pin.sym} 1020 1280 0 0 {name=l273 sig_type=std_logic lab=dump_middle}
C {lab_pin.sym} 980 1250 0 0 {name=l274 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 1250 0 0 {name=l275 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=Mdump_nand_low_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l276 sig_type=std_logic lab=dump_middle}
C {lab_pin.sym} 1020 1430 0 0 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1400 0 0 {name=l278 sig_type=std_logic lab=low_gain}
C {lab_pin.sym} 1020 1400 0 0 {name=l279 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=Mdump_on_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1130 0 0 {name=l281 sig_type=std_logic lab=dump_on}
C {lab_pin.sym} 1380 1100 0 0 {name=l282 sig_type=std_logic lab=dump_off}
C {lab_pin.sym} 1420 1100 0 0 {name=l283 sig_type=std_logic lab=vdd}
T {dump_on} 1430 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1250 0 0 {name=Mdump_on_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1220 0 0 {name=l284 sig_type=std_logic lab=dump_on}
C {lab_pin.sym} 1420 1280 0 0 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1250 0 0 {name=l286 sig_type=std_logic lab=dump_off}
C {lab_pin.sym} 1420 1250 0 0 {name=l287 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mout_pass_n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l288 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 1630 0 0 {name=l289 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} -20 1600 0 0 {name=l290 sig_type=std_logic lab=out_on}
C {lab_pin.sym} 20 1600 0 0 {name=l291 sig_type=std_logic lab=vss}
T {output line to the cascode bias} 30 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=Mout_pass_p l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l292 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 220 1630 0 0 {name=l293 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 180 1600 0 0 {name=l294 sig_type=std_logic lab=out_off}
C {lab_pin.sym} 220 1600 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=Mout_pull l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1630 0 0 {name=l297 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 380 1600 0 0 {name=l298 sig_type=std_logic lab=out_on}
C {lab_pin.sym} 420 1600 0 0 {name=l299 sig_type=std_logic lab=vdd}
T {output line to vdd, segments off} 430 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=Mdump_pass_n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l300 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 720 1630 0 0 {name=l301 sig_type=std_logic lab=gate_dump}
C {lab_pin.sym} 680 1600 0 0 {name=l302 sig_type=std_logic lab=dump_on}
C {lab_pin.sym} 720 1600 0 0 {name=l303 sig_type=std_logic lab=vss}
T {dump line to the cascode bias} 730 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=Mdump_pass_p l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l304 sig_type=std_logic lab=gate_dump}
C {lab_pin.sym} 920 1630 0 0 {name=l305 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 880 1600 0 0 {name=l306 sig_type=std_logic lab=dump_off}
C {lab_pin.sym} 920 1600 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=Mdump_pull l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1630 0 0 {name=l309 sig_type=std_logic lab=gate_dump}
C {lab_pin.sym} 1080 1600 0 0 {name=l310 sig_type=std_logic lab=dump_on}
C {lab_pin.sym} 1120 1600 0 0 {name=l311 sig_type=std_logic lab=vdd}
T {dump line to vdd, segments off} 1130 1555 0 0 0.2 0.2 {}
