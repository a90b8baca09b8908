* Stand-in for furrow_input_chopper in the switch bench tests: each of phase 1's switches is two resistors
* of 2 switch_ohm in parallel, one of them noiseless. The switch then reads switch_ohm with half the
* thermal noise power of switch_ohm. Phase 2's switches are open.
.subckt furrow_input_chopper a b ya yb s1 s2 vdd vss
RANOISY a ya {2 * switch_ohm}
RAQUIET a ya {2 * switch_ohm} noisy=0
RBNOISY b yb {2 * switch_ohm}
RBQUIET b yb {2 * switch_ohm} noisy=0
.ends furrow_input_chopper
