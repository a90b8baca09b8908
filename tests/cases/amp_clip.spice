* Stand-in for furrow_amp in the bench tests: an ideal gain of ten whose output clips at clip_low
* and clip_high.
.subckt furrow_amp vdd vss inp ref out clk chop en
B1 out vss V = min(max(v(ref) + 10 * (v(inp) - v(ref)), {clip_low}), {clip_high})
.ends furrow_amp
