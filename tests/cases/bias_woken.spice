* Stand-in for furrow_bias in the wake-up test: 25 uA from vdd that ramps from zero at wake_at to
* bias_end of its operating-point value in bias_settle. pd is high while en is low.
.subckt furrow_bias vdd vss en vbp vcn vcp pd
* The DC value of 1 gives the full current at the reference operating point.
VSTATE state 0 dc 1 pwl(0 0 {wake_at} 0 {wake_at + bias_settle} {bias_end})
B1 vdd vss I = 25u * v(state)
R1 vbp vss 1meg
BPD pd vss V = v(vdd, vss) * (v(en, vss) < v(vdd, vss) / 2)
.ends furrow_bias
