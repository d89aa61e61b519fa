* two fingers of one device, the second laid the other way round
.subckt pair d g s gnd
X0 d g s gnd sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=1u pre_layout=0
X1 s g d gnd sg13_lv_nmos ad=5p pd=12u as=9p ps=20u w=4u l=1u pre_layout=0
X2 d g s gnd sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0
X3 d s g gnd sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=1u pre_layout=0
X4 d gnd cap_cmim l=6.1u w=6.1u
C0 d gnd 1.5e-15
R0 d s 12
.ends pair
