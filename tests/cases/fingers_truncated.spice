* pair, written by hand in the form of signoff extract's netlists
.subckt pair vdd inp outp tail
X0 outp inp tail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X1 tail inp outp vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
