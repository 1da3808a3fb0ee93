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
C {ipin.sym} -400 -320 0 0 {name=pb0 lab=b0}
C {ipin.sym} -400 -300 0 0 {name=pb1 lab=b1}
C {ipin.sym} -400 -280 0 0 {name=pb2 lab=b2}
C {ipin.sym} -400 -260 0 0 {name=pb3 lab=b3}
C {ipin.sym} -400 -240 0 0 {name=pb4 lab=b4}
C {ipin.sym} -400 -220 0 0 {name=pb5 lab=b5}
C {ipin.sym} -400 -200 0 0 {name=pcentre lab=centre}
C {iopin.sym} -400 -180 0 0 {name=poutp lab=outp}
C {iopin.sym} -400 -160 0 0 {name=poutn lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=3u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {eight units take the 10 uA reference} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=ibp}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {mirror gate to vdd in power-down} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CG model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=ibp}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vdd}
T {0.5 pF holds the gate against switch kick} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MU0 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=ibp}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=u0}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vdd}
T {unit 1x3 um for a 0.7% current sigma} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MU1 l=3u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=ibp}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=u1}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MU2 l=3u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=ibp}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=u2}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MU3 l=3u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=ibp}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=u3}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MU4 l=3u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l28 lab=ibp}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=u4}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MU5 l=3u w=1u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=ibp}
C {lab_pin.sym} 540 230 0 0 {name=l33 lab=u5}
C {lab_pin.sym} 540 200 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MUX l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 760 200 0 0 {name=l36 lab=ibp}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=ux}
C {lab_pin.sym} 800 200 0 0 {name=l38 lab=vdd}
T {fixed unit centres the truncation} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l39 lab=u0}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=b0}
C {lab_pin.sym} 1060 230 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1060 200 0 0 {name=l42 lab=vss}
T {nmos switches, full gate drive at 0.35 V} 1070 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l43 lab=u0}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=bb0}
C {lab_pin.sym} 1320 230 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1320 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l47 lab=u1}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=b1}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 20 400 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l51 lab=u1}
C {lab_pin.sym} 240 400 0 0 {name=l52 lab=bb1}
C {lab_pin.sym} 280 430 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l55 lab=u2}
C {lab_pin.sym} 500 400 0 0 {name=l56 lab=b2}
C {lab_pin.sym} 540 430 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 540 400 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l59 lab=u2}
C {lab_pin.sym} 760 400 0 0 {name=l60 lab=bb2}
C {lab_pin.sym} 800 430 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 800 400 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l63 lab=u3}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=b3}
C {lab_pin.sym} 1060 430 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1060 400 0 0 {name=l66 lab=vss}
T {width follows the weight, for ss_cold} 1070 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l67 lab=u3}
C {lab_pin.sym} 1280 400 0 0 {name=l68 lab=bb3}
C {lab_pin.sym} 1320 430 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1320 400 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l71 lab=u4}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=b4}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 20 600 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l75 lab=u4}
C {lab_pin.sym} 240 600 0 0 {name=l76 lab=bb4}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l79 lab=u5}
C {lab_pin.sym} 500 600 0 0 {name=l80 lab=b5}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 540 600 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l83 lab=u5}
C {lab_pin.sym} 760 600 0 0 {name=l84 lab=bb5}
C {lab_pin.sym} 800 630 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 800 600 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MPX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l87 lab=ux}
C {lab_pin.sym} 1020 600 0 0 {name=l88 lab=centre}
C {lab_pin.sym} 1060 630 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 1060 600 0 0 {name=l90 lab=vss}
T {half a step, joined once ready is high} 1070 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MDX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l91 lab=ux}
C {lab_pin.sym} 1280 600 0 0 {name=l92 lab=centreb}
C {lab_pin.sym} 1320 630 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l94 lab=vss}
T {dumped to vss during the search} 1330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MINX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l95 lab=centreb}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=centre}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MIPX l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l100 lab=centre}
C {lab_pin.sym} 280 830 0 0 {name=l101 lab=centreb}
C {lab_pin.sym} 280 800 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l103 lab=bb0}
C {lab_pin.sym} 500 800 0 0 {name=l104 lab=b0}
C {lab_pin.sym} 540 830 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l106 lab=vss}
T {local complement} 550 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 760 800 0 0 {name=l108 lab=b0}
C {lab_pin.sym} 800 830 0 0 {name=l109 lab=bb0}
C {lab_pin.sym} 800 800 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l111 lab=bb1}
C {lab_pin.sym} 1020 800 0 0 {name=l112 lab=b1}
C {lab_pin.sym} 1060 830 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l116 lab=b1}
C {lab_pin.sym} 1320 830 0 0 {name=l117 lab=bb1}
C {lab_pin.sym} 1320 800 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l119 lab=bb2}
C {lab_pin.sym} -20 1000 0 0 {name=l120 lab=b2}
C {lab_pin.sym} 20 1030 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 240 1000 0 0 {name=l124 lab=b2}
C {lab_pin.sym} 280 1030 0 0 {name=l125 lab=bb2}
C {lab_pin.sym} 280 1000 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l127 lab=bb3}
C {lab_pin.sym} 500 1000 0 0 {name=l128 lab=b3}
C {lab_pin.sym} 540 1030 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 760 1000 0 0 {name=l132 lab=b3}
C {lab_pin.sym} 800 1030 0 0 {name=l133 lab=bb3}
C {lab_pin.sym} 800 1000 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l135 lab=bb4}
C {lab_pin.sym} 1020 1000 0 0 {name=l136 lab=b4}
C {lab_pin.sym} 1060 1030 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l140 lab=b4}
C {lab_pin.sym} 1320 1030 0 0 {name=l141 lab=bb4}
C {lab_pin.sym} 1320 1000 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MIN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l143 lab=bb5}
C {lab_pin.sym} -20 1200 0 0 {name=l144 lab=b5}
C {lab_pin.sym} 20 1230 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MIP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 240 1200 0 0 {name=l148 lab=b5}
C {lab_pin.sym} 280 1230 0 0 {name=l149 lab=bb5}
C {lab_pin.sym} 280 1200 0 0 {name=l150 lab=vdd}
