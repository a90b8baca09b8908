* The netlist of chop_noise_hierarchical.spice with furrow_core flattened and renumbered, as an
* extraction writes it, with stage 1's nets named x1_left for x1/left and a shorted dummy (X15).
.subckt furrow_core vdd1 vdd2 vss vbp vcn vcp pd inp inn out p1 p2
X0 out n1 vss vss sg13_hv_nmos w=480u l=1.25u ng=48
X1 x1_right p1 n1 vss sg13_hv_nmos w=20u l=0.45u ng=2
X2 inp p2 x1_gate_left vss sg13_hv_nmos w=64u l=0.45u ng=8
X3 x1_pair_left x1_gate_left x1_tail x1_tail sg13_hv_pmos w=800u l=2u ng=80
X4 x1_tail vbp vdd1 vdd1 sg13_hv_pmos w=864u l=1u ng=96
X5 x1_left p2 n1 vss sg13_hv_nmos w=20u l=0.45u ng=2
X6 inn p1 x1_gate_left vss sg13_hv_nmos w=64u l=0.45u ng=8
X7 x1_mirror_right x1_g vss vss sg13_hv_nmos w=220u l=4.5u ng=16
X8 zero n1 vss rppd w=4u l=10u
X9 x1_right p2 x1_g vss sg13_hv_nmos w=20u l=0.45u ng=2
X10 inp p1 x1_gate_right vss sg13_hv_nmos w=64u l=0.45u ng=8
X11 x1_mirror_left x1_g vss vss sg13_hv_nmos w=220u l=4.5u ng=16
X12 x1_pair_right x1_gate_right x1_tail x1_tail sg13_hv_pmos w=800u l=2u ng=80
X13 inn p2 x1_gate_right vss sg13_hv_nmos w=64u l=0.45u ng=8
X14 x1_left p1 x1_g vss sg13_hv_nmos w=20u l=0.45u ng=2
X15 x1_tail x1_tail x1_tail x1_tail sg13_hv_pmos w=10u l=2u
X16 x1_left vcp x1_pair_left x1_tail sg13_hv_pmos w=80u l=0.45u ng=8
X17 x1_mirror_right vcn x1_right vss sg13_hv_nmos w=80u l=0.45u ng=8
X18 x1_pair_right vcp x1_right x1_tail sg13_hv_pmos w=80u l=0.45u ng=8
X19 x1_left vcn x1_mirror_left vss sg13_hv_nmos w=80u l=0.45u ng=8
C0 x1_left vss 12f
C1 x1_right x1_gate_right 3f
.ends furrow_core

.subckt furrow_amp vdd vss inp ref out clk chop en
X2 vdd vdd vss vbp vcn vcp pd inp fb out p1 p2 furrow_core
RF out fb 9k
RG fb ref 1k
XW1 fb vss cparasitic c=50f
.ends furrow_amp

XA vdd 0 inp ref out clk chop en furrow_amp
RCLK clock_source clk 1k
