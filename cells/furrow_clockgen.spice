* furrow_amp chop clock generator: break-before-make phases from 3.3 V gates
.subckt furrow_clockgen vdd vss clk chop pd p1 p2

* power-down, inverted for the gate below
Xpd_p pd_n pd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; small, pd arrives through the bias's inverter
Xpd_n pd_n pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; half the PMOS for a mid-rail threshold

* clock gated by the mode and power-down, x high only with chop and clk both high and pd low
* pd gates the clock before x and xb split, so that both phase gates see it as a falling clock
* edge and the swap to phase 1 keeps its gap. A pd that forced x alone would leave p2 on xb, high
* until clk fell.
Xnand_clk_p xb clk vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; small, the clock arrives through 1 kohm
Xnand_chop_p xb chop vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as the clock input
Xnand_pd_p xb pd_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as the clock input
Xnand_clk_n xb clk nand_top vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ; three times the inverter's, three in series
Xnand_chop_n nand_top chop nand_bottom vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ; as the clock input
* The clock's device sits next to xb and pd's next to vss, so that in power-down a running clock
* moves only the nodes of the stack, which the first edges charge for good.
Xnand_pd_n nand_bottom pd_n vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ; as the clock input
Xx_p x xb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; drives one NOR input only
Xx_n x xb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; half the PMOS for a mid-rail threshold

* phase 1 gate, p1 on while x is low and p2 is sensed off
Xnor1_x_p nor1_mid x vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; two in series, so four times the NMOS
Xnor1_q_p a1 q2 nor1_mid vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; as the other series device
Xnor1_x_n a1 x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; near minimum, light load
Xnor1_q_n a1 q2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; near minimum, light load

* phase 2 gate, p2 on while x is high and p1 is sensed off
Xnor2_x_p nor2_mid xb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; as phase 1
Xnor2_q_p a2 q1 nor2_mid vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; as phase 1
Xnor2_x_n a2 xb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as phase 1
Xnor2_q_n a2 q1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as phase 1

* predrivers, a quarter of the drivers
Xpre1_p b1 a1 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; sharp edge into the driver, little crossover
Xpre1_n b1 a1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; half the PMOS
Xpre2_p b2 a2 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; as phase 1
Xpre2_n b2 a2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; as phase 1

* drivers into the switch gates of both choppers and the phase line
Xdrive1_p p1 b1 vdd vdd sg13_hv_pmos w=16u l=0.45u ng=4 ; 10 to 90% rise near 0.3 ns at tt
Xdrive1_n p1 b1 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ; fall near 0.2 ns at tt, so the gap is sharp
Xdrive2_p p2 b2 vdd vdd sg13_hv_pmos w=16u l=0.45u ng=4 ; as phase 1
Xdrive2_n p2 b2 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ; as phase 1

* sense of each phase at the driven line, then the delay that sets the gap
* The sense NMOS, four times the width of the PMOS and its resistor, puts the sense threshold near
* 0.8 to 0.9 V over the corners, under the 1.0 V at which a switch starts to conduct, so the delay
* starts only once the phase is off. The resistor and the cmim then hold the other phase back by
* about one RC (4.4 ns at tt), and a resistor tracks the corners better than a starved gate. The
* NMOS discharges the cmim directly, so a rising phase blocks the other one at once.
* We make the RC from a low resistor and a large cmim, since at DC the resistor alone holds the
* delay node high, against the gmin to ground that ngspice's gmin stepping adds. At 29 kohm the node
* stays near the delay inverter's threshold until gmin falls to about 1e-5 S, and the choppers then
* turn on in the middle of the search, where the amplifier's operating point stalls.
Xsense1_p s1_top p1 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; on-resistance small beside the resistor
Xrdelay1 s1_top s1 vss rppd w=1u l=28u ; 7.3 kohm, 28 squares, 1 um wide for matching
Xsense1_n s1 p1 vss vss sg13_hv_nmos w=16u l=0.45u ng=4 ; low threshold, fast reset of the 600 fF
Xcdelay1 s1 vss cap_cmim w=20u l=20u ; 600 fF, 4.4 ns with the resistor at tt
Xdelay1_p q1 s1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; drives one NOR input only
Xdelay1_n q1 s1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; half the PMOS, little crossover current
Xsense2_p s2_top p2 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; as phase 1
Xrdelay2 s2_top s2 vss rppd w=1u l=28u ; as phase 1
Xsense2_n s2 p2 vss vss sg13_hv_nmos w=16u l=0.45u ng=4 ; as phase 1
Xcdelay2 s2 vss cap_cmim w=20u l=20u ; as phase 1
Xdelay2_p q2 s2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as phase 1
Xdelay2_n q2 s2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as phase 1
.ends furrow_clockgen
