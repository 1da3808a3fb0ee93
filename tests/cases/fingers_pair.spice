* pair, written by hand in the form of signoff extract's netlists
.subckt pair vdd vss inp inn outp outn tail
X0 outp inp tail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X1 tail inp outp vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 outp inp tail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3 tail inp outp vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X4 outn inn tail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X5 tail inn outn vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X6 tail vdd outp vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X7 outp inp tail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.4u pre_layout=0
X8 outp outn vss vss rppd l=20u w=1u
X9 outp vss cap_cmim l=10u w=10u
X10 outp vss cap_cmim l=10u w=10u
Cw0 outp outn 1.5e-15
Cw1 inp tail 2.25e-15
.ends pair
