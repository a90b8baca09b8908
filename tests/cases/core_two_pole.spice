* Stand-in for furrow_core in the bench tests: a linear two-pole amplifier with a known offset.
* A(s) = core_a0 / ((1 + s / (2 pi core_f1)) (1 + s / (2 pi f2))), input offset core_vos, with f2
* core_f2 while p2 is low and core_f2_phase2 while p2 is at vdd.
.subckt furrow_core vdd1 vdd2 vss vbp vcn vcp pd inp inn out p1 p2
* offset in series with inp
VOS inpo inp dc {core_vos}

* first pole
G1 0 n1 inpo inn 1
R1 n1 0 {core_a0}
C1 n1 0 {1 / (6.283185307 * core_f1 * core_a0)}

* second pole, one for each phase
G2 0 n2 n1 0 1
R2 n2 0 1
C2 n2 0 {1 / (6.283185307 * core_f2)}
G3 0 n3 n1 0 1
R3 n3 0 1
C3 n3 0 {1 / (6.283185307 * core_f2_phase2)}

* ideal output from the pole that p2 selects
BOUT out vss V = v(n2) * (1 - v(p2, vss) / {vdd}) + v(n3) * v(p2, vss) / {vdd}
.ends furrow_core
