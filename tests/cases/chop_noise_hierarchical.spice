* Hierarchical netlist for the chop_noise split tests, shaped like furrow_amp with its choppers.
* Inside the choppers: the pair xm1 and xm2, the mirror xm3 and xm4, their cascodes xm1c to xm4c
* and the four switches of xch2. Outside: the tail, xch1 (on gate_left and gate_right, whose names
* end like left and right), stage 2, the feedback resistor, the wire load and the top-level clock
* resistor.
.subckt furrow_chopper a b ya yb s1 s2 vss w=10u l=0.45u ng=2
XS1A a s1 ya vss sg13_hv_nmos w={w} l={l} ng={ng}
XS1B b s1 yb vss sg13_hv_nmos w={w} l={l} ng={ng}
XS2A a s2 yb vss sg13_hv_nmos w={w} l={l} ng={ng}
XS2B b s2 ya vss sg13_hv_nmos w={w} l={l} ng={ng}
.ends furrow_chopper

.subckt furrow_stage1 vdd vss vbp vcn vcp inp inn n1 p1 p2
XM5 tail vbp vdd vdd sg13_hv_pmos w=864u l=1u ng=96
XCH1 inp inn gate_right gate_left p1 p2 vss furrow_chopper w=64u l=0.45u ng=8
XM1 pair_left gate_left tail tail sg13_hv_pmos w=800u l=2u ng=80
XM2 pair_right gate_right tail tail sg13_hv_pmos
+ w=800u l=2u ng=80
XM1C left vcp pair_left tail sg13_hv_pmos w=80u l=0.45u ng=8
XM2C right vcp pair_right tail sg13_hv_pmos w=80u l=0.45u ng=8
XM3 mirror_left g vss vss sg13_hv_nmos w=220u l=4.5u ng=16 ; the diode in phase 1
XM4 mirror_right g vss vss sg13_hv_nmos w = 220u l = 4.5u ng = 16
XM3C left vcn mirror_left vss sg13_hv_nmos w=80u l=0.45u ng=8
XM4C right vcn mirror_right vss sg13_hv_nmos w=80u l=0.45u ng=8
XCH2 left right g n1 p1 p2 vss furrow_chopper w=20u l=0.45u ng=2
.ends furrow_stage1

.subckt furrow_core vdd1 vdd2 vss vbp vcn vcp pd inp inn out p1 p2
X1 vdd1 vss vbp vcn vcp inp inn n1 p1 p2 furrow_stage1
XM6 out n1 vss vss sg13_hv_nmos w=480u l=1.25u ng=48
XRZ zero n1 vss rppd w=4u l=10u
.ends furrow_core

.subckt furrow_amp vdd vss inp ref out clk chop en
X2 vdd vdd vss vbp vcn vcp pd inp fb out p1 p2 furrow_core
RF out fb 9k
RG fb ref 1k
XW1 fb vss cparasitic c=50f
.ends furrow_amp

XA vdd 0 inp ref out clk chop en furrow_amp
RCLK clock_source clk 1k
