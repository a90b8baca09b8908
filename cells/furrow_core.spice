* furrow_amp core, the unit that is laid out
.include furrow_stage1.spice
.include furrow_stage2.spice
.subckt furrow_core vdd1 vdd2 vss vbp vcn vcp pd inp inn out p1 p2
X1 vdd1 vss vbp vcn vcp inp inn n1 p1 p2 furrow_stage1
X2 vdd2 vss vbp pd n1 out furrow_stage2
.ends furrow_core
