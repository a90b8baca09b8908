* furrow_amp core, the unit that is laid out
.include furrow_stage1.spice
.include furrow_stage2.spice
.subckt furrow_core vdd1 vdd2 vss vbp inp inn out
X1 vdd1 vss vbp inp inn n1 furrow_stage1
X2 vdd2 vss vbp n1 out furrow_stage2

* estimated wire loads until the core is drawn
XW1 n1 vss cparasitic c=100f
XW2 out vss cparasitic c=200f
XW3 vbp vss cparasitic c=100f
.ends furrow_core
