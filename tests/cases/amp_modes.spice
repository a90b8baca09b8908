* Stand-in for furrow_amp in the mode-change test: ideal phases, p2 at vdd while clk, chop and en are
* all high and p1 at vdd otherwise, each phase's low level lifted to amp_p1_low and amp_p2_low, and
* an ideal gain of ten with an output error of amp_error while en is high.
.subckt furrow_amp vdd vss inp ref out clk chop en
BSTATE state 0 V = (v(clk, vss) > v(vdd, vss) / 2) * (v(chop, vss) > v(vdd, vss) / 2) * (v(en, vss) > v(vdd, vss) / 2)
BP1 p1 vss V = v(vdd, vss) * (1 - v(state)) + {amp_p1_low} * v(state)
BP2 p2 vss V = v(vdd, vss) * v(state) + {amp_p2_low} * (1 - v(state))
BOUT out vss V = v(ref, vss) + 10 * v(inp, ref) + {amp_error} * (v(en, vss) > v(vdd, vss) / 2)
.ends furrow_amp
