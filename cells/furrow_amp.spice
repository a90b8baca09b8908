* furrow_amp top level
.include furrow_bias.spice
.include furrow_clockgen.spice
.include furrow_core.spice
.include furrow_feedback.spice
.subckt furrow_amp vdd vss inp ref out clk chop
X1 vdd vss vbp vcn vcp furrow_bias
X2 vdd vdd vss vbp vcn vcp inp fb out p1 p2 furrow_core
X3 out fb ref vss furrow_feedback
X4 vdd vss clk chop p1 p2 furrow_clockgen

* estimated wire load on the feedback node
XW1 fb vss cparasitic c=50f
.ends furrow_amp
