* furrow_amp first stage: PMOS pair with NMOS mirror load, chopped as two half-circuits
.include furrow_chopper.spice
.include furrow_input_chopper.spice
.subckt furrow_stage1 vdd vss vbp vcn vcp inp inn n1 p1 p2

* tail, 12 bias units for 300 uA
XM5 tail vbp vdd vdd sg13_hv_pmos w=864u l=1u ng=96

* input chopper, inp on M2 in phase 1 and on M1 in phase 2
* 54 um gives 85 ohm a switch at ss_hot and vcm = 1.2 V, the kit's series resistance included, so
* the two in the input path add 1.95 nV/rtHz against 2. Any wider only loads the inputs and injects
* more charge. Six fingers of 9 um.
XCH1 inp inn gate_right gate_left p1 p2 vdd vss furrow_input_chopper

* input pair, 150 uA a side
* W L of 1600 um2 sets both the flicker noise and the offset, L of 2 um keeps ro high.
* The bulks sit on the common source in their own well, so the pair has no body effect and keeps
* its headroom at vcm = 1.2 V.
XM1 pair_left gate_left tail tail sg13_hv_pmos w=800u l=2u ng=80
XM2 pair_right gate_right tail tail sg13_hv_pmos w=800u l=2u ng=80

* pair cascodes, in the pair's well with the bulk on the tail
XM1C left vcp pair_left tail sg13_hv_pmos w=80u l=0.45u ng=8
XM2C right vcp pair_right tail sg13_hv_pmos w=80u l=0.45u ng=8

* mirror load, each device the diode in one phase
* L of 4.5 um cuts the mirror's flicker noise, and any longer L lowers its pole and costs the phase
* margin at ff_cold.
* W of 120 um brings Vgs3 down towards Vgs6, which holds the systematic offset under 0.5 mV.
XM3 mirror_left g vss vss sg13_hv_nmos w=120u l=4.5u ng=8
XM4 mirror_right g vss vss sg13_hv_nmos w=120u l=4.5u ng=8

* mirror cascodes
XM3C left vcn mirror_left vss sg13_hv_nmos w=40u l=0.45u ng=4
XM4C right vcn mirror_right vss sg13_hv_nmos w=40u l=0.45u ng=4

* output chopper, left to the mirror's gates and right to n1 in phase 1, the reverse in phase 2
* The switches carry no DC current. 18 um gives 68 ohm at ff_cold, where the pole that it makes
* with the mirror's gates and the 70 fF that it adds to each of g and n1 cost the least phase
* margin together. Four fingers of 4.5 um hold its junctions smaller than two of 9 um.
XCH2 left right g n1 p1 p2 vss furrow_chopper w=18u l=0.45u ng=4
.ends furrow_stage1
