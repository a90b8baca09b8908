* Stand-in for furrow_core in the startup test: 300 uA from vdd1 and 800 uA from vdd2 that ramp
* from zero to their operating-point values in stage1_settle and stage2_settle. out follows inp.
.subckt furrow_core vdd1 vdd2 vss vbp vcn vcp pd inp inn out p1 p2
* The DC values of 1 give the full currents at the reference operating point.
VSTATE1 state1 0 dc 1 pwl(0 0 {stage1_settle} 1)
VSTATE2 state2 0 dc 1 pwl(0 0 {stage2_settle} 1)
B1 vdd1 vss I = 300u * v(state1)
B2 vdd2 vss I = 800u * v(state2)
EOUT out vss inp 0 1
.ends furrow_core
