* Stand-in for furrow_chopper in the switch bench tests: each of phase 1's switches is two resistors
* of 2 switch_ohm in parallel, one of them noiseless. The switch then reads switch_ohm with half the
* thermal noise power of switch_ohm. Phase 2's switches are open.
.subckt furrow_chopper a b ya yb s1 s2 vss w=1u l=1u ng=1
RANOISY a ya {2 * switch_ohm}
RAQUIET a ya {2 * switch_ohm} noisy=0
RBNOISY b yb {2 * switch_ohm}
RBQUIET b yb {2 * switch_ohm} noisy=0
.ends furrow_chopper
