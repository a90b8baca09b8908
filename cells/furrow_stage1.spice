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
* Minimum L for the highest pole at the pair's drain, where M1's own drain is most of the
* capacitance, so a wider cascode buys little: 120 um gains 0.04 deg at ff_cold, 60 um loses 0.1.
* 80 um gives gm ro near 40 and leaves 0.10 V over vdsat at ff_hot and vcm = 0.8 V.
XM1C left vcp pair_left tail sg13_hv_pmos w=80u l=0.45u ng=8
XM2C right vcp pair_right tail sg13_hv_pmos w=80u l=0.45u ng=8

* mirror load, each device the diode in one phase
* L of 4.5 um cuts the mirror's flicker noise, and any longer L lowers its pole and costs the phase
* margin at ff_cold.
* W of 220 um puts Vgs3 on Vgs6, so g sits within 8 mV of n1 at every corner and both vcm. A
* shorter L at the same W/L gains phase margin (3.5 um gives 4 deg) but costs 0.3 nV/rtHz at
* 100 kHz and takes noise_1k over 40.
XM3 mirror_left g vss vss sg13_hv_nmos w=220u l=4.5u ng=16
XM4 mirror_right g vss vss sg13_hv_nmos w=220u l=4.5u ng=16

* mirror cascodes
* 80 um at minimum L holds vdsat near 0.2 V at ff_hot, where n1 and the mirror's drain leave it the
* least room; its pole costs 0.2 deg at ff_cold.
XM3C left vcn mirror_left vss sg13_hv_nmos w=80u l=0.45u ng=8
XM4C right vcn mirror_right vss sg13_hv_nmos w=80u l=0.45u ng=8

* output chopper, left to the mirror's gates and right to n1 in phase 1, the reverse in phase 2
* The switches carry no DC current. 18 um gives 68 ohm at ff_cold, where the pole that it makes
* with the mirror's gates and the 70 fF that it adds to each of g and n1 cost the least phase
* margin together. Four fingers of 4.5 um hold its junctions smaller than two of 9 um.
XCH2 left right g n1 p1 p2 vss furrow_chopper w=18u l=0.45u ng=4
.ends furrow_stage1
