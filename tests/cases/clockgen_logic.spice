* Stand-in for furrow_clockgen in the bench tests: ideal logic with no gap. p2 is at vdd while chop
* and clk are both high and pd is low, and p1 at vdd otherwise.
.subckt furrow_clockgen vdd vss clk chop pd p1 p2
BP2 p2 vss V = v(vdd, vss) * (v(chop, vss) > v(vdd, vss) / 2) * (v(clk, vss) > v(vdd, vss) / 2) * (v(pd, vss) < v(vdd, vss) / 2)
BP1 p1 vss V = v(vdd, vss) - v(p2, vss)
.ends furrow_clockgen
