* Stand-in for furrow_clockgen in the clockgen bench tests: ideal phases with set delays.
* The gated clock c is high while clk and chop are both high, and r is high while pd is low. Each
* phase is a NOR or an AND of two copies of x = c r, each copy the product of a delayed c and a
* delayed r, so that the clock edges and the pd edges take delays of their own.
* On the clock, p1 falls clockgen_p1_fall after c rises and rises clockgen_p1_rise after c falls,
* p2 rises clockgen_p2_rise after c rises and falls clockgen_p2_fall after c falls. On pd the same
* holds with the delays clockgen_pd_p1_fall, clockgen_pd_p1_rise, clockgen_pd_p2_rise and
* clockgen_pd_p2_fall, taken from pd falling and pd rising. Each kind needs p1_rise >= p1_fall and
* p2_rise >= p2_fall. clockgen_pd_forces = 0 leaves pd out, so that the phases follow the clock in
* power-down too. Each phase drives its load through clockgen_rout, and the block draws
* clockgen_idd_static from vdd always, clockgen_idd more while chop is high and pd low, and
* clockgen_idd_pd more while pd is high.
.subckt furrow_clockgen vdd vss clk chop pd p1 p2

* gated clock and power-down, switching within a few ps of mid-supply
BC c vss V = v(vdd, vss) * 0.5 * (1 + tanh((v(clk, vss) - v(vdd, vss) / 2) / 0.01)) * 0.5 * (1 + tanh((v(chop, vss) - v(vdd, vss) / 2) / 0.01))
BR r vss V = v(vdd, vss) * (1 - {clockgen_pd_forces} * 0.5 * (1 + tanh((v(pd, vss) - v(vdd, vss) / 2) / 0.01)))

* delayed copies of c and r, each on a matched lossless line
TCP1F c vss c_p1_fall vss z0=100 td={clockgen_p1_fall}
RCP1F c_p1_fall vss 100
TCP1R c vss c_p1_rise vss z0=100 td={clockgen_p1_rise}
RCP1R c_p1_rise vss 100
TCP2R c vss c_p2_rise vss z0=100 td={clockgen_p2_rise}
RCP2R c_p2_rise vss 100
TCP2F c vss c_p2_fall vss z0=100 td={clockgen_p2_fall}
RCP2F c_p2_fall vss 100
TRP1F r vss r_p1_fall vss z0=100 td={clockgen_pd_p1_fall}
RRP1F r_p1_fall vss 100
TRP1R r vss r_p1_rise vss z0=100 td={clockgen_pd_p1_rise}
RRP1R r_p1_rise vss 100
TRP2R r vss r_p2_rise vss z0=100 td={clockgen_pd_p2_rise}
RRP2R r_p2_rise vss 100
TRP2F r vss r_p2_fall vss z0=100 td={clockgen_pd_p2_fall}
RRP2F r_p2_fall vss 100

* copies of x
BXP1F x_p1_fall vss V = v(c_p1_fall, vss) * v(r_p1_fall, vss) / v(vdd, vss)
BXP1R x_p1_rise vss V = v(c_p1_rise, vss) * v(r_p1_rise, vss) / v(vdd, vss)
BXP2R x_p2_rise vss V = v(c_p2_rise, vss) * v(r_p2_rise, vss) / v(vdd, vss)
BXP2F x_p2_fall vss V = v(c_p2_fall, vss) * v(r_p2_fall, vss) / v(vdd, vss)

* phases
BP1 p1_ideal vss V = v(vdd, vss) * 0.5 * (1 - tanh((v(x_p1_fall, vss) - v(vdd, vss) / 2) / 0.01)) * 0.5 * (1 - tanh((v(x_p1_rise, vss) - v(vdd, vss) / 2) / 0.01))
RP1 p1_ideal p1 {clockgen_rout}
BP2 p2_ideal vss V = v(vdd, vss) * 0.5 * (1 + tanh((v(x_p2_rise, vss) - v(vdd, vss) / 2) / 0.01)) * 0.5 * (1 + tanh((v(x_p2_fall, vss) - v(vdd, vss) / 2) / 0.01))
RP2 p2_ideal p2 {clockgen_rout}

* supply current
BIDD vdd vss I = {clockgen_idd_static} + {clockgen_idd} * 0.5 * (1 + tanh((v(chop, vss) - v(vdd, vss) / 2) / 0.01)) * 0.5 * (1 - tanh((v(pd, vss) - v(vdd, vss) / 2) / 0.01)) + {clockgen_idd_pd} * 0.5 * (1 + tanh((v(pd, vss) - v(vdd, vss) / 2) / 0.01))
.ends furrow_clockgen
