* Stand-in for furrow_core in the chop_noise bench tests: an ideal amplifier with noisy resistors in
* series with each input, chop_inside in six parts through stage 1's chopped nodes (inside the
* choppers) and chop_outside in the core (outside them). Each adds its 4kTR to the input-referred
* noise.
.subckt furrow_stage1 vdd vss vbp vcn vcp inp inn n1 p1 p2
RPAIR_LEFT inp pair_left {chop_inside / 6}
RLEFT pair_left left {chop_inside / 6}
RMIRROR_LEFT left mirror_left {chop_inside / 6}
RMIRROR_RIGHT mirror_left mirror_right {chop_inside / 6}
RRIGHT mirror_right right {chop_inside / 6}
RPAIR_RIGHT right pair_right {chop_inside / 6}
E1 n1 vss pair_right inn 1e6
.ends furrow_stage1

.subckt furrow_core vdd1 vdd2 vss vbp vcn vcp pd inp inn out p1 p2
ROUTSIDE inn inner {chop_outside}
X1 vdd1 vss vbp vcn vcp inp inner n1 p1 p2 furrow_stage1
E2 out vss n1 vss 1
.ends furrow_core
