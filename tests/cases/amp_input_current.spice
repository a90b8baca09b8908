* Stand-in for furrow_amp in the input current bench tests: an ideal gain of ten that draws
* amp_iin into inp, and a current spike of amp_spike for amp_width at each edge of a clock of
* amp_fclk whose first rising edge is at a tenth of its period, out of inp at the rising edges and
* into it at the falling ones, so that the spikes add no average current.
.subckt furrow_amp vdd vss inp ref out clk chop en
E1 out a inp ref 10
E2 a vss ref 0 1
IIN inp vss {amp_iin}
IRISE vss inp pulse(0 {amp_spike} {0.1 / amp_fclk} 0.1n 0.1n {amp_width} {1 / amp_fclk})
IFALL inp vss pulse(0 {amp_spike} {0.6 / amp_fclk} 0.1n 0.1n {amp_width} {1 / amp_fclk})
RSUPPLY vdd vss 1e4
.ends furrow_amp
