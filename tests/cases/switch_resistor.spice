* Stand-in for furrow_input_chopper in the switch bench tests: phase 1's two switches as resistors of
* switch_ohm, noiseless when switch_noisy is 0, and phase 2's switches open.
.subckt furrow_input_chopper a b ya yb s1 s2 vdd vss
RA a ya {switch_ohm} noisy={switch_noisy}
RB b yb {switch_ohm} noisy={switch_noisy}
.ends furrow_input_chopper
