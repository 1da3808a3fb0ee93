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
C {ipin.sym} -400 -320 0 0 {name=pinp lab=inp}
C {ipin.sym} -400 -300 0 0 {name=pinn lab=inn}
C {ipin.sym} -400 -280 0 0 {name=pclk lab=clk}
C {opin.sym} -400 -260 0 0 {name=poutp lab=outp}
C {opin.sym} -400 -240 0 0 {name=poutn lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {local enable inverter} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=ibp}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {opens the reference leg after ready, so the bias sink draws nothing} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {10 uA reference diode} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {preamp off in power-down and after ready} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MT l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {50 uA tail} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=lm}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=tail}
T {weak inversion for a gain near 5} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M2 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=lp}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=tail}
T {bulk at the tail for headroom} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R1 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l33 lab=lm}
C {lab_pin.sym} 520 230 0 0 {name=l34 lab=vss}
T {10 kohm holds the outputs near 0.3 V, below the gates} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R2 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l35 lab=lp}
C {lab_pin.sym} 780 230 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MCKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l37 lab=clkb}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1060 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l40 lab=vss}
T {local clock inverter} 1070 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MCKP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1320 230 0 0 {name=l43 lab=clkb}
C {lab_pin.sym} 1320 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MC l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 20 430 0 0 {name=l47 lab=ts}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=vdd}
T {weak tail integrates before the cross pairs regenerate} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MI1 l=1.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l49 lab=ts}
C {lab_pin.sym} 240 400 0 0 {name=l50 lab=lp}
C {lab_pin.sym} 280 430 0 0 {name=l51 lab=d1}
C {lab_pin.sym} 280 400 0 0 {name=l52 lab=vdd}
T {pmos pair takes the low preamp outputs} 290 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MI2 l=1.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=ts}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=lm}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=d2}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MX1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l57 lab=d1}
C {lab_pin.sym} 760 400 0 0 {name=l58 lab=qp}
C {lab_pin.sym} 800 430 0 0 {name=l59 lab=qn}
C {lab_pin.sym} 800 400 0 0 {name=l60 lab=vdd}
T {8 um2 cross pairs for matching} 810 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MX2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l61 lab=d2}
C {lab_pin.sym} 1020 400 0 0 {name=l62 lab=qn}
C {lab_pin.sym} 1060 430 0 0 {name=l63 lab=qp}
C {lab_pin.sym} 1060 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MY1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l65 lab=qn}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=qp}
C {lab_pin.sym} 1320 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MY2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l69 lab=qp}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=qn}
C {lab_pin.sym} 20 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MR1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l73 lab=qn}
C {lab_pin.sym} 240 600 0 0 {name=l74 lab=clkb}
C {lab_pin.sym} 280 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l76 lab=vss}
T {discharge while clk is low} 290 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MR2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l77 lab=qp}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 540 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MR3 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l81 lab=d1}
C {lab_pin.sym} 760 600 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 800 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MR4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l85 lab=d2}
C {lab_pin.sym} 1020 600 0 0 {name=l86 lab=clkb}
C {lab_pin.sym} 1060 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l89 lab=setp}
C {lab_pin.sym} 1280 600 0 0 {name=l90 lab=qp}
C {lab_pin.sym} 1320 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l92 lab=vss}
T {buffers keep the sr state off the latch} 1330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=qp}
C {lab_pin.sym} 20 830 0 0 {name=l95 lab=setp}
C {lab_pin.sym} 20 800 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l97 lab=setn}
C {lab_pin.sym} 240 800 0 0 {name=l98 lab=qn}
C {lab_pin.sym} 280 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=qn}
C {lab_pin.sym} 540 830 0 0 {name=l103 lab=setn}
C {lab_pin.sym} 540 800 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MLP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 760 800 0 0 {name=l106 lab=setp}
C {lab_pin.sym} 800 830 0 0 {name=l107 lab=outp}
C {lab_pin.sym} 800 800 0 0 {name=l108 lab=vdd}
T {nand latch holds through the discharge} 810 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MLP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l110 lab=outn}
C {lab_pin.sym} 1060 830 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 1060 800 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MLN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 1280 800 0 0 {name=l114 lab=setp}
C {lab_pin.sym} 1320 830 0 0 {name=l115 lab=xp}
C {lab_pin.sym} 1320 800 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MLN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l117 lab=xp}
C {lab_pin.sym} -20 1000 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 20 1030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MLP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 240 1000 0 0 {name=l122 lab=setn}
C {lab_pin.sym} 280 1030 0 0 {name=l123 lab=outn}
C {lab_pin.sym} 280 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MLP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=l126 lab=outp}
C {lab_pin.sym} 540 1030 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 540 1000 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MLN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l129 lab=outn}
C {lab_pin.sym} 760 1000 0 0 {name=l130 lab=setn}
C {lab_pin.sym} 800 1030 0 0 {name=l131 lab=xn}
C {lab_pin.sym} 800 1000 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MLN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l133 lab=xn}
C {lab_pin.sym} 1020 1000 0 0 {name=l134 lab=outp}
C {lab_pin.sym} 1060 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l136 lab=vss}
