* furrow_amp second stage with R-C (Black) compensation
.subckt furrow_stage2 vdd vss vbp pd n1 out

* current source, 36 bias units for 900 uA
* Moderate inversion keeps vdsat near 0.15 V at tt, so it stays saturated at a 2.6 V output at ff_hot.
* 900 uA rather than 600 uA raises gm6 and p2, which buys the phase margin at ff_cold.
XM7 out vbp vdd vdd sg13_hv_pmos w=2880u l=1u ng=320

* common source
* L of 1.25 um keeps C1 under 2 pF, so p3 = 1/(R_z C1) stays 5 GBW out, with ro6 well above 1 um's.
* gm/Id near 8 gives gm6 near 7.5 mS, with vdsat of 0.21 V at tt and 0.27 V at ff_hot, under the
* 0.4 V that the lowest output leaves it.
XM6 out n1 vss vss sg13_hv_nmos w=480u l=1.25u ng=48

* Miller capacitor, two cmim units of 5.8 pF, GBW = gm1 / (2 pi C_c) near 21 MHz
* 7% over the 5.4 pF before the cascodes, which pays their poles and the wider mirror's at ff_cold
* out of the bandwidth's room at ss_hot.
XCC1 out zero cap_cmim w=62u l=62u
XCC2 out zero cap_cmim w=62u l=62u

* nulling resistor, 0.67 kohm
* In unity gain the input pair's gates add about 3 pF to C_L, and (C_L + C_c) / (gm6 C_c) is then
* about 0.3 kohm. We take twice that, which moves the zero into the left half plane near GBW
* for phase lead at ff_cold, where GBW is highest and the mirror pole and p3 cost the most.
XRZ zero n1 vss rppd w=4u l=10u

* n1 clamp for power-down
* A floating n1 could turn M6 on while M7 is off, and the output would then fall to vss and draw
* current from ref through the feedback network. The clamp carries only the tail's leakage.
XMCLAMP n1 pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; the least width that takes two straps across its finger
.ends furrow_stage2
