* furrow_bias: constant-gm bias, K = 4, rppd R_bias, with start-up
.subckt furrow_bias vdd vss en vbp vcn vcp pd

* power-down, pd high while en is low
* The NMOS switches share one drawn row and one finger width, 4 um, the least that takes the row's
* five straps across its finger. They carry only leakage once the loop is off.
Xpd_p pd en vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ; twice the NMOS, threshold near 0.45 vdd
Xpd_n pd en vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; drives about 0.15 pF of pd gates in a few ns
Xoff_vbp vbp en vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; lifts the vbp line, a few pF, in tens of ns
Xoff_vn vn pd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; holds the NMOS pair off
Xoff_start start pd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; holds the injection off
* With no current the cascode diode would leave vcn at its subthreshold 0.1 to 0.45 V, reached
* only slowly, so we hold it at vss.
Xoff_vcn vcn pd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; holds the mirror's cascodes off
* PMOS mirror: one amplifier unit each, 25 uA at tt
Xpmos_diode vbp vbp vdd vdd sg13_hv_pmos w=72u l=1u ng=8 ; gives vbp
Xpmos_mirror vn vbp vdd vdd sg13_hv_pmos w=72u l=1u ng=8 ; feeds the NMOS diode
* NMOS pair, long L against channel-length modulation
Xnmos_diode vn vn vss vss sg13_hv_nmos w=80u l=4u ng=16 ; moderate inversion, gm = 1/R_bias
Xnmos_wide vbp vn source vss sg13_hv_nmos w=320u l=4u ng=64 ; 4x the diode device, sets K = 4
Xbias_resistor source vss vss rppd w=2u l=27u ; R_bias, 3.5 kohm
* start-up
* The pull-up's gate is on pd, so that power-down turns it off. Left on, it would fight the vbp
* pull-up through the injection and draw tens of uA.
Xstart_pullup start pd vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1 ; on while running, about 1 uA at ss_cold
* Copy the whole diode device as the sense, so that the injection stops only once the loop carries
* the pull-up current; a release near zero current leaves a slow regeneration from leakage.
Xstart_sense start vn vss vss sg13_hv_nmos w=80u l=4u ng=16 ; copies the loop current
Xstart_inject vbp start vss vss sg13_hv_nmos w=1u l=4u ng=1 ; weak, limits power-up overshoot

* cascode bias, one branch for both gates
* The diode runs at M3c's current density and its source sits at the mirror's drain voltage, so
* the two match in body effect too. vcp is a tap lower on the same resistor string, since the pair's
* cascode wants its gate about 0.13 V under the mirror's drains.
Xcascode_source vcn vbp vdd vdd sg13_hv_pmos w=72u l=1u ng=8 ; one amplifier unit, 25 uA at tt
Xcascode_diode vcn vcn cascode_tap vss sg13_hv_nmos w=13.4u l=0.45u ng=2 ; a sixth of M3c
Xcascode_upper cascode_tap vcp vss rppd w=1u l=21u ; 5.5 kohm, the mirror's drains near 0.36 V at tt
Xcascode_resistor vcp vss vss rppd w=1u l=36u ; 9.4 kohm, vcp near 0.23 V at tt
.ends furrow_bias
