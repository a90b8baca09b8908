* Stand-in for furrow_amp in the bench tests: an ideal gain of ten from inp to out, plus the noise
* of a 1 Mohm resistor low-pass filtered at 10 kHz, added at out. Only that resistor is noisy.
.subckt furrow_amp vdd vss inp ref out clk chop en
* out = ref + 10 (inp - ref) + v(nx)
E1 out a inp ref 10
E2 a b nx 0 1
E3 b 0 ref 0 1

* noise source
RN nx 0 1meg
CN nx 0 {1 / (6.283185307 * 1meg * 10k)}
.ends furrow_amp
