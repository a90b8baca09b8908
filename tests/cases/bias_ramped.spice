* Stand-in for furrow_bias in the startup test: 25 uA from vdd that ramps from zero to
* bias_end of its operating-point value in bias_settle. A bias_end other than 1 is a bias that
* never reaches its operating point.
.subckt furrow_bias vdd vss vbp vcn vcp
* The DC value of 1 gives the full current at the reference operating point.
VSTATE state 0 dc 1 pwl(0 0 {bias_settle} {bias_end})
B1 vdd vss I = 25u * v(state)
R1 vbp vss 1meg
.ends furrow_bias
