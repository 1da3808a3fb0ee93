v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=rfp}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=rfn}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=lop}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=lon}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=bbp}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=bbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mpp l=0.13u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=lop}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {r_on 80 ohm at ss_cold} 30 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mnn l=0.13u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l12 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=lop}
C {lab_pin.sym} 220 30 0 0 {name=l14 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 220 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {r_on 80 ohm at ss_cold} 230 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mpn l=0.13u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l16 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=lon}
C {lab_pin.sym} 420 30 0 0 {name=l18 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 420 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {r_on 80 ohm at ss_cold} 430 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mnp l=0.13u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l20 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=lon}
C {lab_pin.sym} 620 30 0 0 {name=l22 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 620 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {r_on 80 ohm at ss_cold} 630 -45 0 0 0.2 0.2 {}
