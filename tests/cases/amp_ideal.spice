* Stand-in for furrow_amp in the bench tests: an ideal gain of ten that draws amp_rsupply's current.
.subckt furrow_amp vdd vss inp ref out clk chop en
E1 out a inp ref 10
E2 a vss ref 0 1
RSUPPLY vdd vss {amp_rsupply}
.ends furrow_amp
