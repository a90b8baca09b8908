* Stand-in for furrow_amp in the chopper-mode bench tests: an ideal gain of ten with an output
* error that is amp_error_first until 13 us and amp_error_second after, plus a square ripple of
* amp_ripple either side, in step with clk. It draws amp_iclock from vdd while clk is high.
.subckt furrow_amp vdd vss inp ref out clk chop en
VERROR error vss pwl(0 {amp_error_first} 13u {amp_error_first} 13.01u {amp_error_second})
BOUT out vss V = v(ref, vss) + 10 * v(inp, ref) + v(error, vss) + {amp_ripple} * (2 * v(clk, vss) / {vdd} - 1)
BCLOCK vdd vss I = {amp_iclock} * v(clk, vss) / {vdd}
RSUPPLY vdd vss {amp_rsupply}
.ends furrow_amp
