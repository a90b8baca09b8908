* Stand-in for furrow_input_chopper in the clockgen bench tests: chopper_c on each phase input.
.subckt furrow_input_chopper a b ya yb s1 s2 vdd vss
C1 s1 vss {chopper_c}
C2 s2 vss {chopper_c}
.ends furrow_input_chopper
