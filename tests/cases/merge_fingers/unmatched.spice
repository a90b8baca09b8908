* one device's fingers at two widths and two lengths, which stay apart
.subckt unmatched d g s vss
X0 d g s vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X1 d g s vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X2 d g s vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
.ends unmatched
