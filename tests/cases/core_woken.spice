* Stand-in for furrow_core in the wake-up test: 300 uA from vdd1 and 800 uA from vdd2 that ramp
* from zero at wake_at to their operating-point values in stage1_settle and stage2_settle, and an
* output that ramps from 0 V to inp's level in out_settle.
.subckt furrow_core vdd1 vdd2 vss vbp vcn vcp pd inp inn out p1 p2
* The DC values of 1 give the full currents and output at the reference operating point.
VSTATE1 state1 0 dc 1 pwl(0 0 {wake_at} 0 {wake_at + stage1_settle} 1)
VSTATE2 state2 0 dc 1 pwl(0 0 {wake_at} 0 {wake_at + stage2_settle} 1)
VSTATE3 state3 0 dc 1 pwl(0 0 {wake_at} 0 {wake_at + out_settle} 1)
B1 vdd1 vss I = 300u * v(state1)
B2 vdd2 vss I = 800u * v(state2)
BOUT out vss V = v(inp, vss) * v(state3)
.ends furrow_core
