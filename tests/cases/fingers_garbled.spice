* a MOS line whose width lost its equals sign
.subckt pair d g s gnd
X0 d g s gnd sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w4u l=1u
.ends pair
