* Stand-in for furrow_clockgen in the clockgen bench tests: ideal phases with set delays.
* The gated clock x is high while clk and chop are both high. p1 falls clockgen_p1_fall after x
* rises and rises clockgen_p1_rise after x falls, p2 rises clockgen_p2_rise after x rises and falls
* clockgen_p2_fall after x falls. Each phase is a NOR or an AND of two delayed copies of x, so
* clockgen_p1_rise >= clockgen_p1_fall and clockgen_p2_rise >= clockgen_p2_fall. Each phase drives
* its load through clockgen_rout, and the block draws clockgen_idd from vdd while chop is high.
.subckt furrow_clockgen vdd vss clk chop pd p1 p2

* gated clock, switching within a few ps of mid-supply
BX x vss V = v(vdd, vss) * 0.5 * (1 + tanh((v(clk, vss) - v(vdd, vss) / 2) / 0.01)) * 0.5 * (1 + tanh((v(chop, vss) - v(vdd, vss) / 2) / 0.01))

* delayed copies of x, each on a matched lossless line
TP1F x vss x_p1_fall vss z0=100 td={clockgen_p1_fall}
RP1F x_p1_fall vss 100
TP1R x vss x_p1_rise vss z0=100 td={clockgen_p1_rise}
RP1R x_p1_rise vss 100
TP2R x vss x_p2_rise vss z0=100 td={clockgen_p2_rise}
RP2R x_p2_rise vss 100
TP2F x vss x_p2_fall vss z0=100 td={clockgen_p2_fall}
RP2F x_p2_fall vss 100

* phases
BP1 p1_ideal vss V = v(vdd, vss) * 0.5 * (1 - tanh((v(x_p1_fall, vss) - v(vdd, vss) / 2) / 0.01)) * 0.5 * (1 - tanh((v(x_p1_rise, vss) - v(vdd, vss) / 2) / 0.01))
RP1 p1_ideal p1 {clockgen_rout}
BP2 p2_ideal vss V = v(vdd, vss) * 0.5 * (1 + tanh((v(x_p2_rise, vss) - v(vdd, vss) / 2) / 0.01)) * 0.5 * (1 + tanh((v(x_p2_fall, vss) - v(vdd, vss) / 2) / 0.01))
RP2 p2_ideal p2 {clockgen_rout}

* supply current in chopper mode
BIDD vdd vss I = {clockgen_idd} * 0.5 * (1 + tanh((v(chop, vss) - v(vdd, vss) / 2) / 0.01))
.ends furrow_clockgen
