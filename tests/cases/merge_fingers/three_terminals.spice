* a MOS device with a terminal missing
.subckt block d g s vss
X0 d g s sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
.ends block
