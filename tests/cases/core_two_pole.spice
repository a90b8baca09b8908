* Stand-in for furrow_core in the bench tests: a linear two-pole amplifier with a known offset.
* A(s) = core_a0 / ((1 + s / (2 pi core_f1)) (1 + s / (2 pi core_f2))), input offset core_vos.
.subckt furrow_core vdd1 vdd2 vss vbp inp inn out
* offset in series with inp
VOS inpo inp dc {core_vos}

* first pole
G1 0 n1 inpo inn 1
R1 n1 0 {core_a0}
C1 n1 0 {1 / (6.283185307 * core_f1 * core_a0)}

* second pole
G2 0 n2 n1 0 1
R2 n2 0 1
C2 n2 0 {1 / (6.283185307 * core_f2)}

* ideal output
EOUT out vss n2 0 1
.ends furrow_core
