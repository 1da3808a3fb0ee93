v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_sym_def="tcleval([read_data_nonewline [file normalize spice/coil.spice]])"
format="@spiceprefix@name @pinlist coil l=@l q=@q"
template="name=L1
l=1n
q=10
spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -40 0 -22.5 {}
L 4 0 22.5 0 40 {}
L 4 -10 30 20 30 {}
L 4 20 0 20 30 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=p dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=m dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=sub dir=inout}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {l=@l} 25 -15 0 0 0.2 0.2 {}
