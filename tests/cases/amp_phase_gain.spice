* Stand-in for furrow_amp in the static-phase test: an ideal amplifier in a loop with a 9 kohm and
* 1 kohm network, whose open-loop gain is amp_a0_first while clk is low and amp_a0_second while clk
* is high. It gives no output unless chop is high.
.subckt furrow_amp vdd vss inp ref out clk chop en
BA gain 0 V = (v(clk, vss) > v(vdd, vss) / 2 ? {amp_a0_second} : {amp_a0_first}) * (v(chop, vss) > v(vdd, vss) / 2)
BOUT out vss V = v(gain) * v(inp, fb) + v(ref, vss)
RF out fb 9k
RG fb ref 1k
.ends furrow_amp
