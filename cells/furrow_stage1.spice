* furrow_amp first stage: PMOS pair with NMOS mirror load
.subckt furrow_stage1 vdd vss vbp inp inn n1

* tail, 12 bias units for 300 uA
XM5 tail vbp vdd vdd sg13_hv_pmos w=864u l=1u ng=96

* input pair, 150 uA a side
* W L of 1600 um2 sets both the flicker noise and the offset, L of 2 um keeps ro high.
* The bulks sit on the common source in their own well, so the pair has no body effect and keeps
* its headroom at vcm = 1.2 V.
XM1 mirror inn tail tail sg13_hv_pmos w=800u l=2u ng=80
XM2 n1 inp tail tail sg13_hv_pmos w=800u l=2u ng=80

* mirror load
* L of 4 um cuts the mirror's flicker noise, and any longer L lowers its pole and costs the phase
* margin at ff_cold.
* W of 120 um brings Vgs3 down towards Vgs6, which holds the systematic offset under 0.5 mV.
XM3 mirror mirror vss vss sg13_hv_nmos w=120u l=4u ng=10
XM4 n1 mirror vss vss sg13_hv_nmos w=120u l=4u ng=10
.ends furrow_stage1
