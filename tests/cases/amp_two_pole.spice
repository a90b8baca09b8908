* Stand-in for furrow_amp in the bench tests: the two-pole amplifier of core_two_pole.spice in a
* loop with a resistive network of amp_rf from out to fb and amp_rg from fb to ref.
.subckt furrow_amp vdd vss inp ref out clk chop en
* first pole
G1 0 n1 inp fb 1
R1 n1 0 {amp_a0}
C1 n1 0 {1 / (6.283185307 * amp_f1 * amp_a0)}

* second pole
G2 0 n2 n1 0 1
R2 n2 0 1
C2 n2 0 {1 / (6.283185307 * amp_f2)}

* ideal output and network
EOUT out vss n2 0 1
RF out fb {amp_rf}
RG fb ref {amp_rg}
.ends furrow_amp
