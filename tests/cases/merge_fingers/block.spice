* a block as Magic extracts it: three fingers of one device, the middle one turned round, a finger
* of another gate, a resistor and wiring
.subckt block d g s h vss
X0 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.45u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=0.45u
+ pre_layout=0
X2 d g s vss sg13_hv_nmos ad=5p pd=12u as=6p ps=14u w=5u l=0.45u pre_layout=0
X3 d h s vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X4 d s vss rppd l=10u w=1u b=0
C0 d vss 1.5f
.ends block
