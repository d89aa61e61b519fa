* fingers that already carry m
.subckt pair d g s gnd
X0 d g s gnd sg13_hv_nmos ad=2p pd=4u as=2p ps=4u w=5u l=0.45u m=2
X1 d g s gnd sg13_hv_nmos ad=8p pd=10u as=8p ps=10u w=5u l=0.45u
.ends pair
