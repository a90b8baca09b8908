* furrow_amp top level
.include furrow_bias.spice
.include furrow_clockgen.spice
.include furrow_core.spice
.include furrow_feedback.spice
.subckt furrow_amp vdd vss inp ref out clk chop en
X1 vdd vss en vbp vcn vcp pd furrow_bias
X2 vdd vdd vss vbp vcn vcp pd inp fb out p1 p2 furrow_core
X3 out fb ref vss furrow_feedback
X4 vdd vss clk chop pd p1 p2 furrow_clockgen

* estimated wire loads between the blocks, until the macro is drawn
XW1 fb vss cparasitic c=50f
XW2 vbp vss cparasitic c=50f
XW3 p1 vss cparasitic c=100f
XW4 p2 vss cparasitic c=100f
.ends furrow_amp
