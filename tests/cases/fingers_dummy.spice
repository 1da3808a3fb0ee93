* mirror row with dummies at its ends, written by hand in the form of signoff extract's netlists
.subckt row vdd vss ng src out
X0 ng ng ng vdd sg13_lv_pmos ad=0.53p pd=3.53u as=5.115p ps=57.04u w=2u l=1u pre_layout=0
X1 src ng out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 out ng src vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 src src src vss sg13_lv_nmos ad=0.53p pd=3.53u as=1.72p ps=14.6u w=2u l=1u pre_layout=0
X4 src vss src vss sg13_lv_nmos ad=0.53p pd=3.53u as=0.53p ps=3.53u w=2u l=1u pre_layout=0
.ends row
