* Stand-in for furrow_chopper in the clockgen bench tests: chopper_c on each phase input, whatever
* the size.
.subckt furrow_chopper a b ya yb s1 s2 vss w=10u l=0.45u ng=2
C1 s1 vss {chopper_c}
C2 s2 vss {chopper_c}
.ends furrow_chopper
