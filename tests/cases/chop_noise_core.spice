* Stand-in for furrow_core in the chop_noise bench tests: an ideal amplifier with noisy resistors in
* series with each input, chop_inside in two halves through stage 1's left and right nodes (inside
* the choppers) and chop_outside in the core (outside them). Each adds its 4kTR to the
* input-referred noise.
.subckt furrow_stage1 vdd vss vbp vcn vcp inp inn n1 p1 p2
RLEFT inp left {chop_inside / 2}
RRIGHT left right {chop_inside / 2}
E1 n1 vss right inn 1e6
.ends furrow_stage1

.subckt furrow_core vdd1 vdd2 vss vbp vcn vcp inp inn out p1 p2
ROUTSIDE inn inner {chop_outside}
X1 vdd1 vss vbp vcn vcp inp inner n1 p1 p2 furrow_stage1
E2 out vss n1 vss 1
.ends furrow_core
