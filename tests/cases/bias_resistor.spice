* Stand-in for furrow_bias in the bench tests: vbp held by resistors, no devices of the kit, and
* pd high while en is low.
.subckt furrow_bias vdd vss en vbp vcn vcp pd
R1 vdd vbp 100k
R2 vbp vss 100k
BPD pd vss V = v(vdd, vss) * (v(en, vss) < v(vdd, vss) / 2)
.ends furrow_bias
