* Stand-in for furrow_amp in the shutdown test: with en low it draws amp_idd from vdd and takes
* amp_iinp into inp and amp_iref into ref, with en high a thousand times as much. The output
* follows ref.
.subckt furrow_amp vdd vss inp ref out clk chop en
BSCALE scale 0 V = (v(en, vss) > v(vdd, vss) / 2 ? 1000 : 1)
BDD vdd vss I = {amp_idd} * v(scale)
BINP inp vss I = {amp_iinp} * v(scale)
BREF ref vss I = {amp_iref} * v(scale)
EOUT out vss ref vss 1
.ends furrow_amp
