v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=pvss lab=vss}
C {ipin.sym} -400 -360 0 0 {name=pen lab=en}
C {opin.sym} -400 -340 0 0 {name=pvocm lab=vocm}
C {opin.sym} -400 -320 0 0 {name=pbias_ok lab=bias_ok}
C {iopin.sym} -400 -300 0 0 {name=pibn_lna lab=ibn_lna}
C {iopin.sym} -400 -280 0 0 {name=pibp_lna lab=ibp_lna}
C {iopin.sym} -400 -260 0 0 {name=pibn_tia_i lab=ibn_tia_i}
C {iopin.sym} -400 -240 0 0 {name=pibp_tia_i lab=ibp_tia_i}
C {iopin.sym} -400 -220 0 0 {name=pibn_tia_q lab=ibn_tia_q}
C {iopin.sym} -400 -200 0 0 {name=pibp_tia_q lab=ibp_tia_q}
C {iopin.sym} -400 -180 0 0 {name=pibp_dac_i lab=ibp_dac_i}
C {iopin.sym} -400 -160 0 0 {name=pibp_dac_q lab=ibp_dac_q}
C {iopin.sym} -400 -140 0 0 {name=pibp_cmp_i lab=ibp_cmp_i}
C {iopin.sym} -400 -120 0 0 {name=pibp_cmp_q lab=ibp_cmp_q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ng}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {core mirror} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {unit nmos} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2 l=1u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=src}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {four units set the gm ratio} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RS w=1u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=src}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=vss}
T {sets gm, so every current follows 1/(mu R)} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CPG model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=pg}
T {0.6 pF steadies the mirror gate} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MSL l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=sense}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
T {weak pull-up, about 1 uA} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MSS l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 240 200 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 280 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l28 lab=vss}
T {pulls sense low once current flows} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MSU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vss}
T {start-up kick} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 760 200 0 0 {name=l34 lab=en}
C {lab_pin.sym} 800 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l36 lab=vss}
T {local enable inverter} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1060 230 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 1060 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1320 230 0 0 {name=l43 lab=pg}
C {lab_pin.sym} 1320 200 0 0 {name=l44 lab=vdd}
T {core off} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=ng}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 20 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l49 lab=sense}
C {lab_pin.sym} 240 400 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 280 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l52 lab=vss}
T {no start-up kick while off} 290 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPO0 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=ibn_lna}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vdd}
T {10 uA sourced into each nmos diode} 550 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MPO1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 760 400 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 800 430 0 0 {name=l59 lab=ibn_tia_i}
C {lab_pin.sym} 800 400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MPO2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 1060 430 0 0 {name=l63 lab=ibn_tia_q}
C {lab_pin.sym} 1060 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNO0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l65 lab=ibp_lna}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=ng}
C {lab_pin.sym} 1320 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l68 lab=vss}
T {10 uA sunk from each pmos diode} 1330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNO1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l69 lab=ibp_tia_i}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=ng}
C {lab_pin.sym} 20 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MNO2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l73 lab=ibp_tia_q}
C {lab_pin.sym} 240 600 0 0 {name=l74 lab=ng}
C {lab_pin.sym} 280 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNO3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l77 lab=ibp_dac_i}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=ng}
C {lab_pin.sym} 540 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MNO4 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l81 lab=ibp_dac_q}
C {lab_pin.sym} 760 600 0 0 {name=l82 lab=ng}
C {lab_pin.sym} 800 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNO5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l85 lab=ibp_cmp_i}
C {lab_pin.sym} 1020 600 0 0 {name=l86 lab=ng}
C {lab_pin.sym} 1060 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MNO6 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l89 lab=ibp_cmp_q}
C {lab_pin.sym} 1280 600 0 0 {name=l90 lab=ng}
C {lab_pin.sym} 1320 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MDV l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 20 830 0 0 {name=l95 lab=dtop}
C {lab_pin.sym} 20 800 0 0 {name=l96 lab=vdd}
T {divider off in power-down} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=CVO model=cap_cmim w=25.46u l=25.46u m=2 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l101 lab=vocm}
C {lab_pin.sym} 780 830 0 0 {name=l102 lab=vss}
T {2 pF} 810 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MOK l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l104 lab=pg}
C {lab_pin.sym} 1060 830 0 0 {name=l105 lab=oks}
C {lab_pin.sym} 1060 800 0 0 {name=l106 lab=vdd}
T {copy of the reference current} 1070 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l109 lab=okb}
C {lab_pin.sym} -20 1000 0 0 {name=l110 lab=oks}
C {lab_pin.sym} 20 1030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l112 lab=vss}
T {trips near 80%} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 240 1000 0 0 {name=l114 lab=oks}
C {lab_pin.sym} 280 1030 0 0 {name=l115 lab=okb}
C {lab_pin.sym} 280 1000 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l117 lab=bias_ok}
C {lab_pin.sym} 500 1000 0 0 {name=l118 lab=okb}
C {lab_pin.sym} 540 1030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 760 1000 0 0 {name=l122 lab=okb}
C {lab_pin.sym} 800 1030 0 0 {name=l123 lab=bias_ok}
C {lab_pin.sym} 800 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RDT1 w=1u l=5.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l201a lab=dtop}
C {lab_pin.sym} 0 1230 0 0 {name=l201b lab=dt1}
T {divider units, 1.5 kohm each} 30 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1200 0 0 {name=RDT2 w=1u l=5.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l202a lab=dt1}
C {lab_pin.sym} 260 1230 0 0 {name=l202b lab=dt2}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=RDT3 w=1u l=5.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l203a lab=dt2}
C {lab_pin.sym} 520 1230 0 0 {name=l203b lab=dt3}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=RDT4 w=1u l=5.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1170 0 0 {name=l204a lab=dt3}
C {lab_pin.sym} 780 1230 0 0 {name=l204b lab=dt4}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=RDT5 w=1u l=5.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l205a lab=dt4}
C {lab_pin.sym} 1040 1230 0 0 {name=l205b lab=dt5}
C {sg13g2_pr/rppd.sym} 1300 1200 0 0 {name=RDT6 w=1u l=5.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l206a lab=dt5}
C {lab_pin.sym} 1300 1230 0 0 {name=l206b lab=dt6}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=RDT7 w=1u l=5.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1170 0 0 {name=l207a lab=dt6}
C {lab_pin.sym} 1560 1230 0 0 {name=l207b lab=vocm}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RDB1 w=1u l=5.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l208a lab=vocm}
C {lab_pin.sym} 0 1430 0 0 {name=l208b lab=db1}
T {vocm at 0.3 vdd and stiff against the rf hold resistors} 30 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1400 0 0 {name=RDB2 w=1u l=5.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1370 0 0 {name=l209a lab=db1}
C {lab_pin.sym} 260 1430 0 0 {name=l209b lab=db2}
C {sg13g2_pr/rppd.sym} 520 1400 0 0 {name=RDB3 w=1u l=5.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l210a lab=db2}
C {lab_pin.sym} 520 1430 0 0 {name=l210b lab=vss}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=ROK1 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l211a lab=oks}
C {lab_pin.sym} 0 1630 0 0 {name=l211b lab=ok1}
T {83 kohm, 0.85 V at full current} 30 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1600 0 0 {name=ROK2 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1570 0 0 {name=l212a lab=ok1}
C {lab_pin.sym} 260 1630 0 0 {name=l212b lab=ok2}
C {sg13g2_pr/rppd.sym} 520 1600 0 0 {name=ROK3 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1570 0 0 {name=l213a lab=ok2}
C {lab_pin.sym} 520 1630 0 0 {name=l213b lab=ok3}
C {sg13g2_pr/rppd.sym} 780 1600 0 0 {name=ROK4 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1570 0 0 {name=l214a lab=ok3}
C {lab_pin.sym} 780 1630 0 0 {name=l214b lab=ok4}
C {sg13g2_pr/rppd.sym} 1040 1600 0 0 {name=ROK5 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1570 0 0 {name=l215a lab=ok4}
C {lab_pin.sym} 1040 1630 0 0 {name=l215b lab=ok5}
C {sg13g2_pr/rppd.sym} 1300 1600 0 0 {name=ROK6 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l216a lab=ok5}
C {lab_pin.sym} 1300 1630 0 0 {name=l216b lab=ok6}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=ROK7 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l217a lab=ok6}
C {lab_pin.sym} 0 1830 0 0 {name=l217b lab=ok7}
C {sg13g2_pr/rppd.sym} 260 1800 0 0 {name=ROK8 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1770 0 0 {name=l218a lab=ok7}
C {lab_pin.sym} 260 1830 0 0 {name=l218b lab=ok8}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=ROK9 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1770 0 0 {name=l219a lab=ok8}
C {lab_pin.sym} 520 1830 0 0 {name=l219b lab=ok9}
C {sg13g2_pr/rppd.sym} 780 1800 0 0 {name=ROK10 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1770 0 0 {name=l220a lab=ok9}
C {lab_pin.sym} 780 1830 0 0 {name=l220b lab=ok10}
C {sg13g2_pr/rppd.sym} 1040 1800 0 0 {name=ROK11 w=1u l=29.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1770 0 0 {name=l221a lab=ok10}
C {lab_pin.sym} 1040 1830 0 0 {name=l221b lab=vss}
