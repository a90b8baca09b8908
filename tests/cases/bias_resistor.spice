* Stand-in for furrow_bias in the bench tests: vbp held by resistors, no devices of the kit.
.subckt furrow_bias vdd vss vbp vcn vcp
R1 vdd vbp 100k
R2 vbp vss 100k
.ends furrow_bias
