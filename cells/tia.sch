v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=pvss lab=vss}
C {ipin.sym} -400 -360 0 0 {name=pen lab=en}
C {iopin.sym} -400 -340 0 0 {name=pibp lab=ibp}
C {iopin.sym} -400 -320 0 0 {name=pibn lab=ibn}
C {ipin.sym} -400 -300 0 0 {name=pvocm lab=vocm}
C {iopin.sym} -400 -280 0 0 {name=pinp lab=inp}
C {iopin.sym} -400 -260 0 0 {name=pinn lab=inn}
C {opin.sym} -400 -240 0 0 {name=poutp lab=outp}
C {opin.sym} -400 -220 0 0 {name=poutn lab=outn}
C {iopin.sym} -400 -200 0 0 {name=pfbp lab=fbp}
C {iopin.sym} -400 -180 0 0 {name=pfbn lab=fbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=0.3u w=6.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {10 uA reference diode} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MT l=0.3u w=136u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibp}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {200 uA tail, 0.12 V saturation for ss_cold} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ibn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibn}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {10 uA reference diode} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MRP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibn}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {returns 40 uA, 8 um2 for matching} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MRN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ibn}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {returns 40 uA of dac current} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M1P l=1u w=480u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=xn}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=tail}
T {480 um2 for 0.14 mV, weak inversion keeps vsg low} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1N l=1u w=480u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=xp}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=tail}
T {bulk at the tail for headroom} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M3P l=2.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=xn}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=cmfb}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vss}
T {50 um2 at w/l 8: 0.3 mV at the input, short enough for the cmfb pole} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M3N l=2.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=xp}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=cmfb}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MH1 l=0.25u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=vclamp}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=xn}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=tail}
T {off by 0.1 V in normal operation} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MH2 l=0.25u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=vclamp}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=xp}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=tail}
T {removes the latched state} 1070 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RD1 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1300 230 0 0 {name=l46 lab=vclamp}
T {vdd/2 for the helpers} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RD2 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l47 lab=vclamp}
C {lab_pin.sym} 0 430 0 0 {name=l48 lab=dsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MDS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l49 lab=dsw}
C {lab_pin.sym} 240 400 0 0 {name=l50 lab=en}
C {lab_pin.sym} 280 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l52 lab=vss}
T {divider off in power-down} 290 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M5P l=0.18u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vss}
T {300 uA, gm near 3.5 mS} 550 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M5N l=0.18u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 760 400 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 800 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=M6P l=0.3u w=204u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l62 lab=ibp}
C {lab_pin.sym} 1060 430 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 1060 400 0 0 {name=l64 lab=vdd}
T {300 uA load} 1070 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M6N l=0.3u w=204u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=ibp}
C {lab_pin.sym} 1320 430 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 1320 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CCP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l69 lab=xn}
C {lab_pin.sym} 0 630 0 0 {name=l70 lab=zp}
T {1.35 pf miller, for the larger pair gm} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=RZP w=2u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l71 lab=zp}
C {lab_pin.sym} 260 630 0 0 {name=l72 lab=outp}
T {2.1 kohm puts the zero near 65 MHz} 290 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 600 0 0 {name=CCN model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l73 lab=xp}
C {lab_pin.sym} 520 630 0 0 {name=l74 lab=zn}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=RZN w=2u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l75 lab=zn}
C {lab_pin.sym} 780 630 0 0 {name=l76 lab=outn}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RFP w=2u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l81 lab=inp}
C {lab_pin.sym} 0 830 0 0 {name=l82 lab=fbn}
T {2 kohm transimpedance} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=RFN w=2u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l83 lab=inn}
C {lab_pin.sym} 260 830 0 0 {name=l84 lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CFP model=cap_cmim w=25.8u l=25.8u m=4 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l85 lab=inp}
C {lab_pin.sym} 520 830 0 0 {name=l86 lab=fbn}
T {4 pF, pole near 20 MHz} 550 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=CFN model=cap_cmim w=25.8u l=25.8u m=4 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l87 lab=inn}
C {lab_pin.sym} 780 830 0 0 {name=l88 lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CIN model=cap_cmim w=24.3u l=24.3u m=9 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l89 lab=inp}
C {lab_pin.sym} 1040 830 0 0 {name=l90 lab=inn}
T {8 pF sinks the rf and lo currents} 1070 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RSP w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l91 lab=fbp}
C {lab_pin.sym} 1300 830 0 0 {name=l92 lab=cms}
T {50 kohm common-mode sense} 1330 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RSN w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l93 lab=fbn}
C {lab_pin.sym} 0 1030 0 0 {name=l94 lab=cms}
C {sg13g2_pr/rppd.sym} 1560 800 0 0 {name=RSV w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l200 lab=cms}
C {lab_pin.sym} 1560 830 0 0 {name=l201 lab=vocm}
T {25 kohm to vocm halves the cm loop gain, no more or the outputs latch high at ss_cold} 1590 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MCT l=0.3u w=54.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 240 1000 0 0 {name=l96 lab=ibp}
C {lab_pin.sym} 280 1030 0 0 {name=l97 lab=ctail}
C {lab_pin.sym} 280 1000 0 0 {name=l98 lab=vdd}
T {80 uA} 290 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MC1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l99 lab=ctail}
C {lab_pin.sym} 500 1000 0 0 {name=l100 lab=cms}
C {lab_pin.sym} 540 1030 0 0 {name=l101 lab=cmfb}
C {lab_pin.sym} 540 1000 0 0 {name=l102 lab=ctail}
T {narrower for less cm loop gain; ctail sets the cm error through mct, so no narrower} 550 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MC2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l103 lab=ctail}
C {lab_pin.sym} 760 1000 0 0 {name=l104 lab=vocm}
C {lab_pin.sym} 800 1030 0 0 {name=l105 lab=cdump}
C {lab_pin.sym} 800 1000 0 0 {name=l106 lab=ctail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MC3 l=2.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l107 lab=cmfb}
C {lab_pin.sym} 1020 1000 0 0 {name=l108 lab=cmfb}
C {lab_pin.sym} 1060 1030 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l110 lab=vss}
T {ratio 2.5, as long as the loads} 1070 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MC4 l=2.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l111 lab=cdump}
C {lab_pin.sym} 1280 1000 0 0 {name=l112 lab=cdump}
C {lab_pin.sym} 1320 1030 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l115 lab=enb}
C {lab_pin.sym} -20 1200 0 0 {name=l116 lab=en}
C {lab_pin.sym} 20 1230 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l118 lab=vss}
T {local enable inverter} 30 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 240 1200 0 0 {name=l120 lab=en}
C {lab_pin.sym} 280 1230 0 0 {name=l121 lab=enb}
C {lab_pin.sym} 280 1200 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l124 lab=en}
C {lab_pin.sym} 540 1230 0 0 {name=l125 lab=ibp}
C {lab_pin.sym} 540 1200 0 0 {name=l126 lab=vdd}
T {pmos sources off} 550 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l127 lab=ibn}
C {lab_pin.sym} 760 1200 0 0 {name=l128 lab=enb}
C {lab_pin.sym} 800 1230 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l130 lab=vss}
T {return pair off} 810 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l131 lab=cmfb}
C {lab_pin.sym} 1020 1200 0 0 {name=l132 lab=enb}
C {lab_pin.sym} 1060 1230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MOFF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l135 lab=xn}
C {lab_pin.sym} 1280 1200 0 0 {name=l136 lab=enb}
C {lab_pin.sym} 1320 1230 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l138 lab=vss}
T {second stage off} 1330 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MOFF5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l139 lab=xp}
C {lab_pin.sym} -20 1400 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 20 1430 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MOFF6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l143 lab=inp}
C {lab_pin.sym} 240 1400 0 0 {name=l144 lab=enb}
C {lab_pin.sym} 280 1430 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l146 lab=vss}
T {inputs and outputs to vss while off} 290 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MOFF7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l147 lab=inn}
C {lab_pin.sym} 500 1400 0 0 {name=l148 lab=enb}
C {lab_pin.sym} 540 1430 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 540 1400 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MOFF8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l151 lab=outp}
C {lab_pin.sym} 760 1400 0 0 {name=l152 lab=enb}
C {lab_pin.sym} 800 1430 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MOFF9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l155 lab=outn}
C {lab_pin.sym} 1020 1400 0 0 {name=l156 lab=enb}
C {lab_pin.sym} 1060 1430 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1060 1400 0 0 {name=l158 lab=vss}
