* a netlist cut off inside its subcircuit
.subckt pair d g s gnd
X0 d g s gnd sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=1u
