furrow_amp datasheet
====================

furrow_amp is a low-noise, non-inverting amplifier with a gain of ten for sensor front ends on IHP SG13G2. It uses only the kit's 3.3 V MOS (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cmim capacitors, and draws 1.38 mA at 3.3 V and 27 C. Its input-referred noise is at most 9.3 nV/rtHz at 100 kHz over -40 to 125 C and 3.0 to 3.6 V. In chopper mode, with the output at ref, it is an estimated 8.8 nV/rtHz at 1 kHz and at 10 Hz, and with a 500 kHz clock its mean offset is within 11 uV and its input current within 2.5 nA from a 1 kohm source. With en low it draws about 0.1 uA at worst and wakes within 2 us. It is delivered as a macro of 513 um by 224.5 um with a LEF.

Design
------

The amplifier is a two-stage Miller design. A PMOS pair with an NMOS mirror load, both cascoded, drives the node n1, and an NMOS common-source stage with a PMOS current source drives the output. The compensation capacitor C_c runs from the output to n1 through the nulling resistor R_z, which is Black's R-C compensation (High Speed CMOS A/D Conversion Techniques, Section 5.3.1C). A constant-gm bias sets every current from an rppd resistor, and R_z is rppd too, so gm6 times R_z holds nearly constant over process and temperature. The gain of ten comes from ten equal rppd units, nine from the output to the inverting input and one from there to the reference pin. In chopper mode two choppers around the first stage move its flicker noise and random offset to the chop frequency (see Chopper mode).

::

     inp ---+---|+\                                        +------------------- out
            |   |  >-- n1 --+-- M6 (common source) --------+
       fb --+---|-/         |                              |
       |       stage 1      +-- R_z --- C_c ---------------+
       |                                                   |
       +-------- R_g (0.87 kohm) --- ref                   |
       +-------- R_f (7.8 kohm) ---------------------------+

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Cell
     - Contents
     - Current at tt
   * - furrow_bias
     - constant-gm beta multiplier with K = 4, 3.5 kohm rppd resistor, start-up that lets go near 1 uA of loop current, one branch that makes the cascode gates vcn and vcp, and the inverter and switches of power-down
     - 76 uA
   * - furrow_stage1
     - PMOS pair of 800 um by 2 um a side on its own well with PMOS cascodes of 80 um by 0.45 um in the same well, NMOS mirror of 220 um by 4.5 um with NMOS cascodes of 80 um by 0.45 um, PMOS tail of 12 bias units, the balanced input chopper CH1 and the output chopper CH2
     - 299 uA
   * - furrow_stage2
     - NMOS common source of 480 um by 1.25 um, PMOS source of 40 bias units, C_c of 11.5 pF (two cmim of 62 um), R_z of 0.67 kohm (rppd), and the 2 um NMOS that clamps n1 in power-down
     - 1005 uA
   * - furrow_clockgen
     - 3.3 V gates that make the break-before-make phases p1 and p2 from clk, each phase's delay a 7.3 kohm rppd on a 600 fF cmim, with p1 held high while chop is low or pd is high
     - 0 at rest, 2.2 uA at 500 kHz
   * - furrow_feedback
     - ten rppd units of 10 um by 33 um, 0.865 kohm each
     - 0 at rest

furrow_core holds the two stages with the choppers, C_c and R_z. Each of the four blocks is drawn (see Layout), and so is the whole macro with its pins, supply straps and LEF (see Integration). Every figure here comes from the four blocks extracted from their layouts one by one and joined by ideal wires, as CI's signoff/furrow_amp.toml simulates them, unless it says otherwise. The wiring between the blocks is judged on the macro extracted whole, where it moves none of the continuous-mode figures by more than 0.02 % (see Integration).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground
   * - inp
     - input
     - non-inverting input, common mode 0.8 to 1.2 V
   * - ref
     - input
     - return of the gain network, 1.0 V from a low-impedance source that sinks and sources up to 0.2 mA
   * - out
     - output
     - ref + 10 (inp - ref), 0.4 to 2.6 V into 10 pF
   * - clk
     - input
     - chop clock, 3.3 V CMOS levels, 200 kHz to 1 MHz (see Chopper mode)
   * - chop
     - input
     - high for chopper mode, low for continuous mode, 3.3 V CMOS levels
   * - en
     - input
     - high for on, low for power-down, 3.3 V CMOS levels (see Power-down)

The drawn core has the pins vdd1 (stage 1 supply), vdd2 (stage 2 supply), vss, vbp, vcn and vcp (bias and cascode gates from furrow_bias), pd (power-down from furrow_bias), inp, inn, out, and the phases p1 and p2 from furrow_clockgen. The two supply pins are kept apart in the layout so that the output stage's current does not flow in the pair's supply. In furrow_amp both connect to vdd and inn connects to the feedback tap.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - Supply vdd (V)
     - 3.0
     - 3.3
     - 3.6
   * - Temperature (C)
     - -40
     - 27
     - 125
   * - Input common mode (V)
     - 0.8
     - 1.0
     - 1.2
   * - Output (V)
     - 0.4
     -
     - 2.6
   * - Source resistance (kohm)
     -
     - 1
     -
   * - Load capacitance (pF)
     -
     - 10
     -

Every figure below is judged at five corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C), ff_cold (3.6 V, -40 C) and ff_hot (3.0 V, 125 C). At the slow corners the resistors and capacitors are at their wcs ends, and at the fast corners at bcs.

Performance
-----------

Each row below is judged by ``signoff run signoff/furrow_amp.toml``, the run that CI makes through ``make test``, here its run at 1a09f5e. Every transistor bench simulates the four blocks as extracted from their layouts (capacitance only), with the parallel fingers of each device merged (see Layout). The model rows come from the model bench in the same run, which fills the Verilog-A model from block simulations of the extracted bias and core at each corner. Worst means the worst over the five corners, and over both input common modes where the row sweeps them.

.. list-table::
   :header-rows: 1
   :widths: 23 17 14 17 16 13

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
     - Status
   * - noise_100k
     - at most 12 nV/rtHz
     - 9.25 nV/rtHz
     - ss_hot
     - extracted blocks
     - met
   * - open_loop_gain
     - at least 80 dB
     - 106.4 dB
     - ff_hot, vcm 0.8 V
     - extracted blocks
     - met
   * - phase_margin
     - at least 55 deg
     - 58.3 deg
     - ff_cold, vcm 1.2 V
     - extracted blocks
     - met
   * - bandwidth
     - at least 1.5 MHz
     - 1.63 MHz
     - ss_hot
     - extracted blocks
     - met
   * - offset_sigma
     - at most 2 mV
     - 0.32 mV
     - ff_hot, 30 samples
     - extracted blocks
     - met
   * - startup
     - at most 5 us
     - 1.81 us
     - ss_hot
     - extracted blocks
     - met
   * - supply_current
     - at most 1.5 mA at tt
     - 1.38 mA
     - tt
     - extracted blocks
     - met
   * - function_typical
     - at most 1 %
     - 0.16 %
     - tt
     - extracted blocks
     - met
   * - function
     - at most 1 %
     - 0.21 %
     - ss_hot
     - extracted blocks
     - met
   * - model_agreement
     - within 15 %
     - -3.21 %
     - ff_hot
     - model and extracted blocks
     - met
   * - model_bandwidth
     - at least 1.5 MHz
     - 1.59 MHz
     - ss_hot
     - model
     - met
   * - noise_1k (stretch)
     - at most 40 nV/rtHz
     - 36.5 nV/rtHz
     - ss_hot
     - extracted blocks
     - met
   * - gain_error (stretch)
     - within 0.3 %
     - -0.0069 %
     - ff_hot
     - extracted blocks
     - met
   * - gain_error_mismatch (stretch)
     - within 0.3 %
     - 0.171 %
     - ss_cold, 30 samples
     - extracted blocks
     - met

The function rows sweep the ideal output from 0.4 to 2.6 V and take the largest output error as a share of the 2.2 V span. The offset and gain error rows draw the kit's mismatch for every device and resistor unit, with fixed seeds. All of these are continuous mode, with chop low and the clock stopped. noise_1k is met since the mirror went to 4.5 um when the first stage was redrawn for the chopper mode, and the cascoded stage took it from 38.3 to 36.5 nV/rtHz. The crossed corners are in results/crossings.txt.

Curves
------

The plots are drawn by ``make datasheet_plots`` (doc/datasheet_plots.py), which runs ``signoff sim`` on the benches with every block extracted and plots what they write.

.. figure:: noise_spectrum.png

   Input-referred noise at gain 10 with the feedback network, the 1 kohm source counted as noiseless, at tt, ss_hot and ff_cold.

.. figure:: open_loop.png

   Open-loop gain and phase with a 10 pF load at vcm = 1.0 V. The loop is closed at DC only, so that the bench reads the open-loop response.

.. figure:: closed_loop.png

   Closed-loop response at gain 10 from a 1 kohm source into 10 pF, at the five corners.

.. figure:: startup.png

   Supply currents of the bias, stage 1 and stage 2 during and after a 1 us supply ramp at tt. Before the ramp the simulator starts from a state with no supply, in which stage 2 shows a few tens of uA of charging current.

Changes from Black's design
---------------------------

Black's converter array was built in a 10 um metal-gate CMOS process on a 10 V supply (Section 6.3). We carry his R-C compensation into a 3.3 V process with a 3.0 V worst supply, and three things change.

**Supply and headroom.** At 3.0 V the second stage has no room for a cascode. The first stage has one at the pair and one at the mirror, which the chopper mode's precision needs (see Chopper mode), and at vcm = 0.8 V and ff_hot they leave the pair and the cascodes 0.10 V or more over their vdsat. The input common mode of 0.8 to 1.2 V sits near the low rail, which calls for a PMOS pair. Its wells are tied to the tail so that it has no body effect and keeps its headroom at 1.2 V, as Black does for his source follower (Section 5.1.2). The output must swing from 0.4 to 2.6 V, so M6 and M7 run in moderate inversion with vdsat under 0.27 V and 0.20 V at the fast and hot corner. The second stage takes 1000 uA, which keeps gm6 and the second pole high enough for the phase margin at ff_cold, where the unity-gain frequency is highest, with the choppers in the loop.

**The input pair for thermal and flicker noise.** In Black's noise analysis (Section 5.7, Eqs. 5.62 to 5.67) the thermal term of each device goes as 1/gm and the flicker term as 1/(WL). The 100 kHz figure is set by gm1, so the pair runs at 150 uA a side in moderate inversion (gm/Id near 10) for 1.56 mS at tt. The 1 kHz figure is set by area, so each side is 800 um by 2 um. Black suggests a PMOS load under an NMOS driver for low flicker noise (Eq. 5.67), but our input range needs the PMOS pair, so the NMOS mirror carries the heavier flicker noise. We made it 220 um by 4.5 um, wide so that its gate voltage sits on M6's, and a longer mirror would put its pole too close to the unity-gain frequency. The mirror still gives most of the noise power at 1 kHz in continuous mode, and chopper mode removes it.

**R_z from rppd.** Black generates the nulling resistance with a triode MOS whose gate bias makes its R_ds track 1/gm of the driver (Fig. 5.13, Eqs. 5.37 and 5.38). At 3.3 V such a device has little overdrive to spare, and its resistance would move with n1 and the output. We use an rppd strip of 4 um by 10 um instead. The constant-gm bias makes gm6 inversely proportional to its own rppd resistor, so gm6 times R_z is a ratio of two rppd values and device sizes, which the next section shows over the corners. Black places the zero atop the second pole with r_f = (C_L + C_f)/(gm2 C_f) (Eq. 5.33). In unity gain the pair's gates add about 3 pF to the 10 pF load, which gives about 0.3 kohm. We take twice that, which moves the zero into the left half plane near 28 MHz at tt, close to the unity-gain frequency, where its phase lead holds the margin at ff_cold. C_c is cmim, which the kit models with no voltage coefficient and 3.6 ppm/K, so in simulation the zero does not move with the output level as Black warns it would with a diffused bottom plate.

Tracking of the zero
--------------------

The model bench measures gm6 and the compensation branch alone at each corner (R_z and C_c, with the bias line held at AC ground so that only the branch is seen). ``make model_records`` collects them in results/zero_tracking.txt, here from its run at a02f4e9 with every block extracted. The zero lies at gm6 / (2 pi C_c (gm6 R_z - 1)). Against it we set a fixed resistor of R_z's tt value, 656.5 ohm, at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - gm6 (mS)
     - R_z (ohm)
     - gm6 R_z
     - zero (MHz)
     - gm6 R, fixed
     - zero, fixed (MHz)
   * - tt
     - 8.02
     - 656.5
     - 5.27
     - 25.7
     - 5.27
     - 25.7
   * - ss_cold
     - 7.39
     - 715.9
     - 5.29
     - 21.5
     - 4.85
     - 23.9
   * - ss_hot
     - 6.79
     - 734.6
     - 4.99
     - 21.2
     - 4.46
     - 24.5
   * - ff_cold
     - 9.36
     - 586.7
     - 5.49
     - 31.6
     - 6.14
     - 27.6
   * - ff_hot
     - 8.34
     - 601.5
     - 5.02
     - 31.5
     - 5.48
     - 28.3

With rppd, gm6 R_z stays within 4.99 to 5.49 (about 5 % either side of tt). A fixed resistor would let it spread from 4.46 to 6.14 (about 16 % either side). The zero frequency itself still moves with gm6 / C_c, as the unity-gain frequency does, so its place relative to the unity-gain frequency is what the tracking keeps.

Supply current
--------------

The supply_current row binds at tt alone, where the specification sets 1.5 mA. The constant-gm bias holds gm nearly constant, so its current rises where the mobility falls (hot) and where the resistors are low (bcs). The fast and hot corners therefore draw more than the limit. In chopper mode each figure rises by 4.4 to 5.6 uA, the clock generator's current, the switches' and dummies' gate charge and CH1's inverters at 500 kHz. The five corners come from ``make supply_corners`` (results/supply_corners.txt) and the crossed corners from ``make crossings`` (results/crossings.txt), both on every block extracted at a02f4e9.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process, passives
     - vdd (V)
     - Temperature (C)
     - Current (mA)
   * - tt
     - tt, typical
     - 3.3
     - 27
     - 1.380
   * - ss_cold
     - ss, wcs
     - 3.0
     - -40
     - 1.048
   * - ss_hot
     - ss, wcs
     - 3.0
     - 125
     - 1.488
   * - ff_cold
     - ff, bcs
     - 3.6
     - -40
     - 1.419
   * - ff_hot
     - ff, bcs
     - 3.0
     - 125
     - 1.938
   * - ss_bcs_cold
     - ss, bcs
     - 3.0
     - -40
     - 1.415
   * - ss_bcs_hot
     - ss, bcs
     - 3.0
     - 125
     - 2.005
   * - ff_wcs_cold
     - ff, wcs
     - 3.6
     - -40
     - 1.058
   * - ff_wcs_hot
     - ff, wcs
     - 3.6
     - 125
     - 1.444
   * - ss_cold_high
     - ss, wcs
     - 3.6
     - -40
     - 1.086
   * - ff_hot_high
     - ff, bcs
     - 3.6
     - 125
     - 1.992

Noise
-----

``make noise_breakdown`` splits the input-referred noise by device at ss_hot, the worst corner, from .noise on the schematic (results/noise_breakdown.txt). It runs on the schematic because the extracted core renumbers its devices, and it is continuous mode. Its totals, 36.6 and 9.57 nV/rtHz, are close to the extracted core's 36.5 and 9.25 nV/rtHz.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Devices
     - Share at 1 kHz
     - Share at 100 kHz
   * - mirror M3, M4
     - 58 %
     - 32 %
   * - pair M1, M2
     - 41 %
     - 44 %
   * - R_g
     - 1 %
     - 19 %
   * - input chopper CH1, the two switches on
     - 0.2 %
     - 3 %
   * - R_f, nine units
     - 0 %
     - 2 %
   * - everything else, the cascodes included
     - 0.1 %
     - 0.1 %

At 100 kHz the noise is mostly thermal, and R_g's share is the price of a network under 10 kohm. At 1 kHz it is flicker noise of the mirror and the pair, which chopper mode removes (see Chopper mode).

Chopper mode
------------

Chopper mode removes the first stage's flicker noise and its random offset, which set the noise below about 20 kHz and the untrimmed offset in continuous mode. The mode pin chop selects it, and the chip supplies the chop clock on clk. In continuous mode the amplifier is the one described above, and every row of the specification is met there.

The first stage is built as two half-circuits. M1's drain reaches the node left through its cascode M1C, and M3's drain reaches it through M3C. M2, M2C, M4 and M4C do the same at right. The input chopper CH1 swaps inp and inn at the pair's gates, and the output chopper CH2 joins left to the mirror's gates g and right to n1 in phase 1, and the reverse in phase 2. M3 and M4 therefore take turns as the mirror's diode, which closes over its own cascode, and the input's signal always reaches n1 with one sign. The pair's and the mirror's flicker noise and offset reach n1 with a sign that flips every half period, so they move to the chop frequency and its odd harmonics. No switch carries DC current. The signal is at baseband from n1 on, so C_c, R_z and the second stage are those of continuous mode.

::

               CH1                                    CH2
   inp --x--+-- gate_right (M2)    left  (M1C, M3C drains) --x--+-- g  (gates of M3, M4)
         \/ |                                                 \/ |
   inn --x--+-- gate_left  (M1)    right (M2C, M4C drains) --x--+-- n1 (to M6)
          p1 p2                                              p1 p2

The cascodes hold the pair's drains at one voltage and the mirror's drains at another, whichever side is on g and whichever on n1. V(g) - V(n1) then falls across the cascodes, and what reaches the chopped devices is that difference over each cascode's gain. M3 and M4 are 220 um wide, so that their gate voltage g sits on M6's gate voltage n1 (g_to_n1, -1.8 to +7.6 mV over the corners and both vcm), which also shrinks the charge that CH2 carries between g and n1 at each edge. The PMOS cascodes sit in the pair's well with their bulk on the tail. One 25 uA branch in furrow_bias makes both cascode gates: an NMOS diode at M3C's current density over an rppd string to vss, with vcn at the diode and vcp at a tap of the string (0.19 V at ss_cold to 0.30 V at ff_hot on the schematic).

CH2 is four NMOS switches of 18 um at minimum length (furrow_chopper), 68 ohm at ff_cold, adding about 70 fF to each of g and n1. CH1 is furrow_input_chopper: four NMOS switches of 54 um, 85.1 ohm a switch at ss_hot and vcm = 1.2 V with the kit's series resistance (switch bench, CI run), so its two switches in the input path add 1.95 nV/rtHz. Beside each switch stands a dummy of 40 um with both ends on its input and one of 27 um with both ends on its pair gate. Two inverters inside the block drive each phase's switches, and one inverter of 8.9 um drives its dummies, so that the dummies turn on as the switches turn off and take up the channel charge that would otherwise be pumped from inp to inn (see DC precision). furrow_clockgen makes the two phases from clk with 3.3 V gates: a NAND gates the clock with chop, two NOR gates each drive their phase line, and each phase is sensed at its line and holds the other back through an rppd and cmim delay.

Pins and clock
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - chop clock, 3.3 V CMOS levels from the chip, 200 kHz to 1 MHz, 500 kHz for the rows below. It may run or stop in continuous mode.
   * - chop
     - input
     - mode, high for chopper mode and low for continuous mode, 3.3 V CMOS levels

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Clock requirement or property
     - Value
     - Source
   * - Frequency
     - 200 kHz to 1 MHz
     - design. The rows run at 500 kHz. ``make chop_precision`` runs the offset and the input current at 200 kHz and 1 MHz too
   * - Levels
     - vss and vdd
     - design. The benches drive clk and chop through 1 kohm with 2 ns edges
   * - Gap between p1 and p2, both under 1.0 V
     - 3.33 ns (ff_cold) to 6.29 ns (ss_hot), held between 2 and 10 ns
     - clock_gap and clock_gap_max, clockgen bench, extracted clock generator, CI run at 1a09f5e
   * - Edges of p1 and p2 into both choppers
     - under 0.7 ns, 10 to 90 %
     - clockgen bench, schematic
   * - Clock generator current at 500 kHz
     - 2.2 uA at tt
     - clockgen bench, schematic

The gap level of 1.0 V lies under the gate voltage at which a CH1 switch with its source at 0.6 V starts to conduct at ff_hot (1.07 V), so that inp is never joined to inn and g never to n1. CH1's own gate lines follow p1 and p2 through its inverters, and the gap at CH1's switches is 3.18 to 5.98 ns over the corners (a hand run on the schematic). With chop low, p1 is held high and p2 low whether the clock runs or not. ``make continuous_clock`` runs the amplifier in continuous mode with the clock stopped and then running, and the output moves by at most 0.75 uV at ss_hot, 0.07 uV at the input, and by under 0.00005 uV averaged over eight periods (results/continuous_clock.txt, every block extracted, at a02f4e9). With the core alone extracted it moved by at most 0.0004 uV, so the drawn blocks let a little of the running clock through, and we have not traced the path.

Figures in chopper mode
~~~~~~~~~~~~~~~~~~~~~~~

These rows are the project's own, in signoff/furrow_amp.toml beside the locked ones, and are held like them. Every bench simulates the extracted blocks, and the figures come from the CI run at 1a09f5e. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise rows are estimates from .noise, as described below. chop_gain_error holds the amplifier in each static phase and takes the closed-loop DC gain from two operating points, which catches a first stage whose gain has fallen in one phase (the planted fault mirror_diode_kept).

.. list-table::
   :header-rows: 1
   :widths: 23 17 14 17 16 13

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
     - Status
   * - chop_phase_margin (phase 2)
     - at least 55 deg
     - 58.3 deg
     - ff_cold, vcm 1.2 V
     - extracted blocks
     - met
   * - chop_gain_error
     - within 0.3 %
     - -0.0069 %
     - ff_hot, phase 1
     - extracted blocks
     - met
   * - chop_function
     - at most 1 %
     - 0.54 %
     - ss_hot
     - extracted blocks
     - met
   * - chop_offset_sigma
     - at most 20 uV
     - 2.35 uV
     - ff_cold, 10 samples
     - extracted blocks
     - met
   * - chop_offset_mean
     - within 20 uV
     - 11.0 uV
     - ss_hot, 10 samples
     - extracted blocks
     - met
   * - chop_input_current
     - within 2.5 nA
     - within the bound, sign not resolved
     - every corner, mismatch off
     - extracted blocks
     - met
   * - chop_noise_1k
     - at most 12 nV/rtHz
     - 8.79 nV/rtHz
     - ss_hot, out = ref (1.0 V)
     - extracted blocks, estimate from .noise
     - met
   * - chop_noise_10
     - at most 15 nV/rtHz
     - 8.79 nV/rtHz
     - ss_hot, out = ref (1.0 V)
     - extracted blocks, estimate from .noise
     - met
   * - chop_supply_current
     - at most 1.5 mA at tt
     - 1.39 mA
     - tt
     - extracted blocks
     - met
   * - chop_startup
     - at most 5 us
     - 2.40 us
     - ss_hot
     - extracted blocks
     - met
   * - clock_gap
     - 2 to 10 ns
     - 3.33 ns
     - ff_cold
     - extracted clock generator
     - met
   * - clock_gap_max
     - at most 10 ns
     - 6.29 ns
     - ss_hot
     - extracted clock generator
     - met
   * - chop_ripple
     - printed
     - 34.1 to 50.8 mV peak to peak
     - tt, 10 samples
     - extracted blocks
     - printed
   * - g_to_n1
     - printed
     - -1.8 to +7.6 mV
     - every corner, vcm 0.8 and 1.2 V
     - extracted blocks
     - printed
   * - ch1_resistance
     - printed
     - 85.1 ohm
     - ss_hot, vcm 1.2 V
     - input chopper's schematic
     - printed

DC precision
~~~~~~~~~~~~

Chopping removes the spread of the offset over mismatch. offset_sigma is 0.32 mV in continuous mode and chop_offset_sigma 2.35 uV in chopper mode. It does not by itself remove an offset that keeps its sign in both phases (design review, C1), and before the precision work the core had two. With g at Vgs3 and n1 at Vgs6, about 0.1 V apart, the side whose drain sat on n1 was always the side that the input drove, so the drain-voltage error kept its sign (228 uV at tt). And the input chopper pumped its channel charge from inp to inn at every edge, 12 to 43 nA at 500 kHz out of inp, which through the 1 kohm source and the 0.8 kohm at fb moved the offset by about 1.9 uV a nA. The mean offset was then -121 to -350 uV over tt, ss_hot and ff_cold. The cascodes and the wider mirror take the first term under 1 uV, and the balanced input chopper takes the current within the 2.5 nA bound.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - chopper mode, mean of 10 samples (uV)
     - chopper mode, sigma of 10 samples (uV)
     - continuous mode, mismatch off (uV)
     - continuous mode, sigma of 30 samples (uV)
   * - tt
     - 4.3
     - 2.05
     - -0.4
     - 283
   * - ss_hot
     - 11.0
     - 1.87
     - 0.0
     - 311
   * - ff_cold
     - -5.3
     - 2.35
     - -0.9
     - 267

The chopper-mode columns are chop_offset_mean and chop_offset_sigma of the CI run at 1a09f5e, and the continuous columns are offset_sigma of the same run and the offset bench with mismatch off (``signoff sim signoff/furrow_amp.toml offset --samples 0`` at cd3632c, whose offset bench and blocks are the same), all on the extracted blocks. Before the macro was drawn, furrow_amp carried an estimated 100 fF on each phase line, and the mean read 10.2, 16.1 and 0.4 uV. The sigma in chopper mode is about twice what it was with the core alone extracted and every finger simulated as its own device (1.07, 0.88 and 1.25 uV). The merged netlists draw the kit's width and length mismatch once for all of a device's fingers rather than once a finger (see doc/failures.rst), which may account for it, but we have not split that share from the other blocks coming in extracted.

``make chop_precision`` runs the chop_offset and chop_input_current benches with mismatch off at 200 kHz, 500 kHz and 1 MHz at the five corners (results/chop_precision.txt). Its record was made at a02f4e9 on every block extracted. The bench does not resolve the input current from the 1 kohm source, since its figure changes sign with the integration method and its tolerance, so we give only its bound. The input current with 10 pF on inp is positive into the pin.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - offset at 200 kHz / 500 kHz / 1 MHz (uV)
     - input current with 10 pF on inp, 500 kHz (nA)
   * - tt
     - 1.6 / 4.7 / 9.7
     - -3.2
   * - ss_cold
     - 2.5 / 7.1 / 14.7
     - -8.1
   * - ss_hot
     - 4.5 / 11.3 / 22.7
     - -10.7
   * - ff_cold
     - -2.5 / -4.9 / -8.9
     - +0.9
   * - ff_hot
     - 1.3 / 4.0 / 8.6
     - -9.8

The offset scales with the clock, so what is left is charge moved at each edge, and we think it is mostly the charge that CH2 and the drain nodes carry (design review, P3). The mean offset at 1 MHz therefore exceeds 20 uV at ss_hot. At 500 kHz it stays within the bound that we hold. Before the macro was drawn, these runs carried an estimated 100 fF on each phase line, and the offset read up to 16.5 uV at 500 kHz. The phase lines' load moves it, and the macro's own wiring, 62 to 70 fF, sits between (see Integration). The balance of the input chopper is set by the timing of the dummies' edge against the switches', not by the impedances on each side, so it holds for the 1 kohm source that the rows use but not for every source. With 10 pF on inp beside the 1 kohm the current reads -10.7 to +0.9 nA over the corners, about 11 uV of offset at worst. Holding the balance for any source is open work (doc/failures.rst).

Each clock edge gives a spike at the input pin and at the output. The chip's input and its filter must take them.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - inp, peak to peak (mV)
     - inp, width at each edge (ns)
     - out, peak to peak (mV)
     - out, width at each edge (ns)
   * - tt
     - 344
     - 1.3
     - 32.4
     - 9.0
   * - ss_cold
     - 292
     - 1.3
     - 25.3
     - 10.0
   * - ss_hot
     - 258
     - 1.8
     - 24.9
     - 13.1
   * - ff_cold
     - 418
     - 1.1
     - 40.4
     - 8.0
   * - ff_hot
     - 304
     - 1.3
     - 27.6
     - 8.9

They come from the chop_input_current bench at 500 kHz with the 1 kohm source and mismatch off, on every block extracted (results/chop_precision.txt), over its last period. The width is the time a node spends more than a tenth of its peak to peak away from its average, for each edge. The spikes are the same at 200 kHz and 1 MHz. Before the precision work they were 0.3 to 0.7 V at inp and 65 to 113 mV at the output.

What the cascodes cost and bought. They cost 1.9 deg of phase margin at ff_cold on the schematic (1.6 at the pair side and 0.24 at the mirror side), and the mirror widened to 220 um cost more. C_c went from 10.8 to 11.5 pF to pay for both, which leaves 58.3 deg at ff_cold on the extracted core and takes the bandwidth at ss_hot from 1.73 to 1.63 MHz. noise_100k rose from 9.08 to 9.25 nV/rtHz at ss_hot, most of it from the wider mirror, and the bias takes 25 uA more. In return the drain-voltage error is gone in both modes: the continuous-mode offset with mismatch off is under 1 uV in size at every corner, against -0.16 to -0.39 mV before, the open-loop gain is 106 dB at worst against 88 dB, and noise_1k fell from 38.3 to 36.5 nV/rtHz.

Ripple
~~~~~~

Each clock edge gives a glitch at the output, and the offset that chopping removes becomes a square wave at the chop frequency, about ten times the random offset. When CH2 swaps the drain nodes, the node that sat at g is joined to n1 and carries its charge there, and CH2's own channel charge lands on n1 and g. At gain 10 the output ripple over one period is 35.0 to 51.8 mV peak to peak at tt (chop_ripple, 10 mismatch samples, CI run at 1a09f5e), nearly all of it the glitches, which settle within about 20 ns of each edge. With the core alone extracted it was 32.4 to 38.6 mV, and before the cascodes 88 to 97 mV. We have not traced the rise since the other blocks came in extracted. The IP does not filter the ripple. The chip must filter it where the signal is digitised, with a sinc decimator that has a notch at the chop frequency or an anti-alias filter well under it, and the converter's input must accept the glitches' swing.

Noise
~~~~~

.. figure:: chopper_noise.png

   Input-referred noise at gain 10 with the output at ref, in continuous mode and in chopper mode with a 500 kHz clock, at tt, ss_hot and ff_cold. Chopper mode is an estimate from .noise, as described below.

The chop_noise bench (benches/chop_noise.py, scripts/chop_noise.py) runs .noise on the whole amplifier in each static phase. It splits the devices by the nets on their terminals, since the extracted core renumbers them. The chopped nodes are left and right and every net that a device's channel joins to one of them, other than g and n1 beyond CH2, so the pair, the mirror, their cascodes and CH2 are inside the choppers and every other device is outside. The shares inside are modulated by the square wave, S(f) = sum over odd k up to 101 of (2 / (k pi))^2 [S_in(abs(f - k f_chop)) + S_in(f + k f_chop)], plus the white remainder beyond the last k, and the shares outside are added unchanged (design review, C3). The two phases' powers are averaged. ``make chop_noise`` writes the estimate from 0.1 Hz to 10 MHz at the five corners beside continuous mode (results/chop_noise.txt).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - 10 Hz, chopper (estimate) / continuous (nV/rtHz)
     - 1 kHz, chopper (estimate) / continuous (nV/rtHz)
   * - tt
     - 6.85 / 333
     - 6.85 / 28.8
   * - ss_cold
     - 6.11 / 285
     - 6.11 / 24.6
   * - ss_hot
     - 8.79 / 421
     - 8.79 / 36.5
   * - ff_cold
     - 5.45 / 271
     - 5.45 / 23.2
   * - ff_hot
     - 7.92 / 402
     - 7.92 / 34.5

These estimates hold with the output at ref. Away from ref the feedback network's rppd units carry current, and their flicker noise, which the choppers do not remove, takes the 10 Hz estimate over the 15 nV/rtHz of chop_noise_10 towards both ends of the output range.

The figures come from ``make chop_noise`` at a02f4e9 on every block extracted, and the chopper-mode rows of the CI run at 1a09f5e read the same bench, 8.79 nV/rtHz at ss_hot at both 10 Hz and 1 kHz, as here.

Down to 0.1 Hz the chopper-mode estimate with the output at ref stays within 0.4 nV/rtHz of its 10 Hz level at every corner (9.0 nV/rtHz at ss_hot). Before the cascodes it rose to 84 nV/rtHz at ss_hot at 0.1 Hz, from the bias's flicker noise through vbp into the tail and M7. We traced the change in the chop_noise run's split by device, in phase 1 at ss_hot on the schematic. At 5b453b7, before the cascodes, the devices outside the choppers gave 67.4 nV/rtHz from the bias's PMOS diode, 38.4 from its PMOS mirror, 25.1 from M5, 11.0 from the bias's NMOS diode, 9.5 from M6 and 9.1 from M7. With the cascodes (the operating-point run of ``make operating_points``) the same devices give 0.91, 0.52, 1.38, under 0.5, 0.70 and 0.67 nV/rtHz. The cascodes raised the first stage's output resistance, and with it both its gain (the worst open-loop gain went from 87.4 to 106.4 dB) and its rejection of the tail's current. Every source outside the pair reaches the input divided by one or the other, so the cascodes removed the rise, and they add none of their own, since they sit inside the choppers.

Supply current
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Mode at tt
     - Current (mA)
     - Source
   * - continuous
     - 1.380
     - supply_current, CI run at 1a09f5e
   * - chopper, 500 kHz
     - 1.385
     - chop_supply_current, CI run at 1a09f5e

Chopper mode adds 5.0 uA at tt. The clock generator drew about 2 uA at 500 kHz on its schematic with the first delay, and the switches' and dummies' gate charge and CH1's inverters take the rest.

Power-down
----------

The pin en switches the amplifier off when it is low. An inverter in furrow_bias makes pd from it, high in power-down, for the other blocks. Every stage's current is then off, the output is left to the feedback network, which holds it near ref, and the clock generator holds phase 1 whatever clk and chop do.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - en
     - input
     - high for on, low for power-down, 3.3 V CMOS levels from the chip. The benches drive it through 1 kohm with 2 ns edges, and the start-up deck ramps it with the supply.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Node or device
     - en high (on)
     - en low (power-down)
   * - vbp
     - bias loop
     - pulled to vdd by a 4 um PMOS with its gate on en, so that M5, M7, the bias mirror and the cascode branch are off
   * - vn
     - bias loop
     - pulled to vss by a 4 um NMOS on pd
   * - start-up
     - injects until the loop carries about 1 uA
     - held off. The pull-up's gate is on pd, and the node start is pulled to vss by an NMOS on pd, so that no injection fights the vbp pull-up
   * - vcn
     - cascode branch
     - pulled to vss by a 4 um NMOS on pd, since the branch's NMOS diode alone would leave it floating (see doc/failures.rst)
   * - vcp
     - cascode branch
     - falls to vss through the rppd string, with no current
   * - n1
     - first stage output
     - clamped to vss by a 2 um NMOS on pd in furrow_stage2, so that M6 stays off
   * - out
     - amplifier
     - high impedance between the off M6 and M7, held near ref by the feedback network
   * - p1, p2
     - as chop and clk
     - p1 high and p2 low, with break-before-make kept across the pd edges

The shutdown bench starts from the running amplifier with the input at 1.0 V, takes en low at 1 us and averages the currents over the last two clock periods of a 20 us transient, in continuous mode with the clock stopped and in chopper mode with the 500 kHz clock running. The figures below come from the CI run at 1a09f5e, on every block extracted (rows shutdown_current and shutdown_pin_current). A positive pin current flows into the pin.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - vdd current, continuous / chopper (nA)
     - into inp (nA)
     - into ref (nA)
   * - tt
     - 0.591 / 0.597
     - 6.55
     - 6.3
   * - ss_cold
     - 0.416 / 0.430
     - 4.70
     - 4.6
   * - ss_hot
     - 35.1 / 35.1
     - 7.23
     - -15.9
   * - ff_cold
     - 0.620 / 0.540
     - 4.77
     - 4.5
   * - ff_hot
     - 113.9 / 114.0
     - 4.60
     - -62.3

At the hot corners the supply current is leakage, and it follows the widest off devices on vdd, M7 (2.88 mm) and M5 (0.86 mm), as the design review of power-down estimated (about 0.12 uA at ff_hot). Most of M7's leakage leaves through the feedback network into ref, which is why ref's current is negative there. At tt and the cold corners the few nA into inp and ref are not leakage but the tail of the discharge after en falls, and they are still falling when the window closes. In a hand run of the shutdown deck at tt at 2445d92 the current into inp read 44 nA averaged over 3 to 4 us, 15 nA over 8 to 9 us and 6.0 nA over 19 to 20 us. Chopper mode moves the supply current by under 0.2 nA, since the clock generator holds its phases against the running clock. ``make mode_changes`` runs the amplifier through power-down at the five corners in chopper mode: en low for 20 ns, 1 us and 10 us, chop toggled while en is low, and en rising after a supply ramp with en held low. Every case ends with the amplifier working, with its output error at most 0.0047 % of the 2.2 V span 12 us after en last rose, and the phases never overlap. The higher of their lower levels stays at or under 0.21 V, against the 1.0 V at which a chopper switch starts to conduct, and it is highest while the supply ramps in the last case (results/mode_changes.txt, at a02f4e9). Before the macro was drawn, with an estimated 100 fF on each phase line, these read 0.0027 % and 0.106 V.

Wake-up
~~~~~~~

.. figure:: wakeup.png

   Output and supply currents as en rises after 10 us of power-down, with the ideal output at 2.0 V, at tt on every block extracted (startup bench, wake = 1). The currents are drawn in continuous mode.

Waking is the supply start-up with the supply already there. pd releases vbp, vn and start, the start-up injects, and the loop settles as after a supply ramp. The output then moves from ref, where the feedback network held it, to its final value, and at tt it overshoots by about 0.2 V for about 0.1 us as the second stage's current arrives. The startup bench with wake = 1 holds the supply up, takes en low at 1 us and up again at 11 us, and counts from en crossing half the supply until every stage's current and the output stay within 1 % of their final values, averaged over a clock period in chopper mode (row wakeup).

The figures come from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - continuous (us)
     - chopper, 500 kHz (us)
   * - tt
     - 0.84
     - 1.51
   * - ss_cold
     - 0.92
     - 1.58
   * - ss_hot
     - 0.96
     - 1.52
   * - ff_cold
     - 0.70
     - 1.39
   * - ff_hot
     - 0.93
     - 1.58

In chopper mode the currents and the output are judged averaged over a clock period, as at a supply ramp, and the wake-up stays within 1.6 us at every corner, against the 5 us of the row.

Verilog-A model
---------------

model/furrow_amp.va stands for furrow_bias and furrow_core together (pins vdd, vss, inp, inn, out), and is used with the real feedback network. ``make`` compiles it with OpenVAF into build/model/furrow_amp.osdi. It holds the first stage as a transconductance gm1 into ro1 and C1 at n1, the second stage as gm6 into ro2 and C2 at the output, C_c in series with R_z from the output to n1, the input capacitance C_in, and an input-referred noise source with a white part and a 1/f part. The stage currents are limited smoothly by tanh to the tail current and to the output stage's source and sink currents, which gives slewing, and soft clamps hold the output inside its swing. It uses only continuous-time operators. Its supply pin draws the idle current, and the signal currents return through vss.

The model bench (``python3 model/bench.py``, a command bench in signoff/furrow_amp.toml) fills every parameter from simulations of the blocks at the corner it is given. It holds the core and bias at their operating point with the loop closed at DC only, drives the input, n1 and the output in turn with the other two held at AC ground, and reads the admittances at 10 Hz (gm and output resistances) and 1 MHz (capacitances, C_c and R_z). The noise comes from .noise on the same circuit at 10 Hz, 1 kHz and 100 kHz, which fixes the white level, the 1/f coefficient and its exponent. The output stage's currents come from an overdriven operating point, and the swing from a DC sweep of the gain-10 amplifier. The bench then runs the closed_loop and noise benches on the transistors and on the model, each run by itself.

R_z in the model is the effective series resistance of the compensation branch at 1 MHz, which is not the branch's own resistance (656 ohm at tt). The output also reaches n1 through M7's gate-drain capacitance, the bias line and the tail, and the model folds that path into R_z.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - bw, model (MHz)
     - bw, transistors (MHz)
     - Error
     - 1 kHz, model / transistors (nV/rtHz)
     - 100 kHz, model / transistors (nV/rtHz)
     - gm1 (mS)
   * - tt
     - 2.146
     - 2.202
     - -2.55 %
     - 28.81 / 28.81
     - 7.222 / 7.222
     - 1.554
   * - ss_cold
     - 1.869
     - 1.914
     - -2.35 %
     - 24.57 / 24.57
     - 6.403 / 6.403
     - 1.507
   * - ss_hot
     - 1.595
     - 1.634
     - -2.37 %
     - 36.51 / 36.51
     - 9.251 / 9.251
     - 1.291
   * - ff_cold
     - 2.979
     - 3.073
     - -3.06 %
     - 23.17 / 23.17
     - 5.740 / 5.741
     - 1.895
   * - ff_hot
     - 2.472
     - 2.552
     - -3.16 %
     - 34.54 / 34.54
     - 8.372 / 8.372
     - 1.587

The model's bandwidth is 2.3 to 3.2 % under the transistors' at every corner, within the specification's 15 %. Its noise agrees at 1 kHz and 100 kHz by construction, because the fit passes through those points. The figures come from the model bench in the CI run.

Long records
~~~~~~~~~~~~

``make model_records`` runs the model bench at the five corners and then the long records on the filled models (model/records.py). The records below were made on the cascoded core with every block extracted, at a02f4e9, and the results are in results/model_noise.txt, results/model_distortion.txt and results/zero_tracking.txt. Each record also runs on the transistors, so that the model's share is plain. The transistor distortion run is the longest, so it is made at tt alone.

The noise spectrum runs from 0.1 Hz to 10 MHz. Integrated over 0.1 Hz to 1 MHz, the input-referred noise of the model is 7.85 uV rms at tt and 10.05 uV rms at ss_hot, against 7.87 and 10.09 uV rms on the transistors. These records are continuous mode. The model reads 6 % low at 0.1 Hz, where the transistors' flicker noise is a little steeper than the fitted exponent, and up to 8 % low at 10 MHz, where the second stage's noise shows on the transistors and not in the model.

A 1 kHz sine that takes the output from 0.4 V to 2.6 V gives a THD of 0.00005 % (-126 dB) on the model at tt, and 0.00004 to 0.00006 % over the five corners. On the transistors at tt it is 0.0002 % (-114 dB), with a third harmonic 4.7 times the model's. Before the cascodes the transistors gave 0.0013 %, and the 19 dB more loop gain that the cascodes brought accounts for most of the fall. The model's only nonlinear parts are its current limits and output clamps, which stay far from their limits at this level, and the feedback network, which is the kit's rppd in both runs. It leaves out the change of gm and output resistance with the output level, which the transistors add, so its distortion is a lower bound and the transistor figure at tt is the one to quote.

gm6 R_z stays within 4.99 to 5.49 over the five corners (results/zero_tracking.txt), so the zero stays in the left half plane, between 21 and 32 MHz.

Layout
------

.. figure:: furrow_core_layout.png

   furrow_core as drawn by layout/furrow_core.py, 449 um by 206 um.

Each block is drawn by its own short KLayout script in layout/, which places the kit's PCells and joins them with straight wires, and the macro that joins the blocks is drawn the same way (see Integration). ``make`` builds them into build/gds/, and ``make layout_picture`` draws the pictures here. Every bench simulates each block as Magic extracts it, capacitance only, with the parallel fingers of each device merged into one finger repeated by m (scripts/merge_fingers.py). Every capacitor stays, and signoff checks the merged netlist against the schematic and against Magic's capacitance. On the same benches it reads within 0.04 deg of phase margin and 0.02 % of bandwidth of the netlist with every finger apart, in a twelfth of the time (doc/failures.rst).

From left to right the core holds the input spines, stage 1, the spines of the cascodes' sources, of vcp and vcn and of n1 and the bias with R_z beneath them, then stage 2, the output spine and C_c. Stage 1 holds, from the bottom up, CH1's gate-side dummies, CH1, its input-side dummies, the output chopper, the mirror and its cascodes, the pair's cascodes and the pair in the pair's own n-well, and the tail. CH1's inverters stand in columns to the right of the choppers, NMOS below and PMOS in an n-well on vdd1, drawn alike for the two phases. The pair is drawn as 8 units a side in common centroid, in four rows with a dummy at each row end, the mirror as 4 units a side in the order ABBAABBA with a dummy at each end, and each cascode as 2 units a side, ABBA, with end dummies. The phase lines p1 and p2 and CH1's own gate lines run on spines to the right of the choppers, so that they cross no input, g or n1 wire, and vcn and vcp run down the far side of stage 1, away from them. ``signoff run signoff/furrow_core.toml`` finds no DRC error and an LVS match, and holds the phase margin after extraction in continuous mode (see the README for the figures of the CI run). The kit's extraction rules count poly capacitance over every gate as well, so the extracted figures are slightly pessimistic. No antenna check is run.

.. figure:: furrow_bias_layout.png

   furrow_bias as drawn by layout/furrow_bias.py, 137.6 um by 93.1 um.

The bias's K = 4 pair is drawn as 80 equal fingers of 5 um at L = 4 um, in 40 units of two, in eight rows of five with a shorted dummy at each row end. Each row holds one unit of the diode and four of the wide device, with the diode's unit in the second place and the fourth in turn, so that the array is the same turned half a turn and a gradient in either direction reaches both devices alike. The three PMOS devices, the diode, the mirror and the cascode source, are twelve units of two 9 um fingers interdigitated ABCCBAABCCBA in one row above the pair, with a dummy at each end, in the same orientation as M5 and M7 in the core, whose currents they set. R_bias is one rppd body. The start-up, the power-down switches and the cascode branch stand beside the array, away from its centre. ``signoff run signoff/furrow_bias.toml`` finds no DRC error and an LVS match, and holds the startup row on the drawn bias.

.. figure:: furrow_feedback_layout.png

   furrow_feedback as drawn by layout/furrow_feedback.py, 134.5 um by 41.8 um.

The feedback network is ten equal rppd units of 10 um by 33 um in one row, each 0.865 kohm at tt, with a grounded dummy at each end so that every unit sees the same neighbours. R_g is in the middle and R_f's nine units stand on both sides of it, so that a gradient along the row moves R_f and R_g alike and the ratio holds. fb is one short bridge at the top edge, between R_f's last unit and R_g, far from out. ``signoff run signoff/furrow_feedback.toml`` finds no DRC error and an LVS match, and holds the network's total after extraction.

.. figure:: furrow_clockgen_layout.png

   furrow_clockgen as drawn by layout/furrow_clockgen.py, 69.3 um by 60.6 um.

The clock generator holds its gates in one row of PMOS over one row of NMOS, with phase 1 on the left and phase 2 as its mirror image. Its two delay resistors lie side by side above the gates and its two delay cmim side by side above them, so that the two gaps track, and all of it sits in a ptap guard ring on vss that keeps the clock's edges out of the substrate around it. ``signoff run signoff/furrow_clockgen.toml`` finds no DRC error and an LVS match, and holds clock_gap on the drawn block.

Integration
-----------

.. figure:: furrow_amp_layout.png

   The furrow_amp macro as drawn by layout/furrow_amp.py, 513.0 um by 224.5 um.

The macro is 513.0 um by 224.5 um, 0.1152 mm2, within the plan's 0.12 mm2, with its origin at its lower left corner. layout/furrow_amp.py places the four drawn blocks and joins them with straight wires, with no router. The core fills most of it, its own lower left corner at (44, 17) um. The bias sits in the core's empty corner over stage 2, and the clock generator in the corner over C_c at the right end, as far from inp and inn as the macro allows, inside its own guard ring. The feedback network stands on its side at the left edge with fb facing inn, so that fb is one straight Metal3 wire of 10 um. out, p1, pd and p2 run in a channel under the core, and p1, pd and p2 come down to it in a column at the right edge, clear of C_c. vdd1 and vdd2 each take a strap of their own from the vdd pin, so that the second stage's 1.4 mA does not flow in the first stage's supply.

The script checks each wire against the blocks' own metal and fails where one comes near a shape that it does not land on. ``signoff run signoff/furrow_macro.toml`` judges the macro as drawn: DRC, LVS of the macro against cells/furrow_amp.spice, which holds the four blocks and no wire loads, signoff's check of the LEF, and the locked bandwidth row on the macro extracted whole at tt, ss_hot and ff_cold. Its planted fault, fb_on_wrong_bridge, lands the fb wire two slots along the feedback network's row, on the bridge between R_f's seventh and eighth units, and LVS catches it (see the README for the figures of the CI run).

Pins
~~~~

.. list-table::
   :header-rows: 1
   :widths: 9 11 40 40

   * - Pin
     - Layer
     - Place, in um from the lower left corner
     - Function
   * - inp
     - Metal3
     - left edge, y 53 to 55
     - non-inverting input
   * - ref
     - Metal3
     - left edge, y 61 to 63
     - return of the feedback network, at R_g's pad
   * - out
     - Metal3
     - left edge, y 17 to 19
     - output, at the feedback network's own pad, so that the network senses the output where the chip takes it
   * - en
     - Metal3
     - top edge, x 380.92 to 381.92
     - enable
   * - clk
     - Metal3
     - top edge, x 428.6 to 429.6
     - chop clock
   * - chop
     - Metal3
     - top edge, x 430.6 to 431.6
     - mode
   * - vdd
     - TopMetal1
     - strap along the top edge, y 216 to 224, the whole width, with straps down from it to vdd1 (x 166.06 to 172.06), vdd2 (x 296.2 to 302.2), the bias (x 380.42 to 386.42) and on to the clock generator (y 168.95 to 177)
     - supply, 3.0 to 3.6 V
   * - vss
     - TopMetal1
     - strap along the bottom edge, y 0.2 to 8.2, the whole width, with straps up from it to the core (x 286.2 to 292.2 and 294.2 to 300.2) and the bias (x 360.42 to 366.42) and on to the clock generator (y 144.5 to 151)
     - ground

Each signal pin is 1 um deep and 1 or 2 um long on Metal3 at the edge. In the LEF, inp, ref and out are USE ANALOG, clk, chop and en USE SIGNAL, and vdd and vss USE POWER and USE GROUND.

Layers over the macro
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Layer
     - What the macro draws on it
     - In the LEF
   * - Metal1, Metal2
     - the blocks' devices, ties and straps
     - OBS over the whole macro
   * - Metal3
     - the blocks' spines, the six signal pins, and the macro's wires fb, inp, ref, out, en, the ends of clk and chop, vcn's riser and the risers from the channel
     - PIN at the six pins, OBS over the rest of the macro
   * - Metal4
     - the blocks' jumpers, and the macro's wires vbp, vcn, vcp and pd from the bias, clk and chop up to the top edge, and out, p1, pd and p2 in the channel and the column
     - OBS over the whole macro
   * - Metal5
     - C_c's lower plate (the node between C_c and R_z) and its lead from R_z, the clock generator's capacitors' lower plates, and the via stacks' pads
     - OBS over the whole macro
   * - TopMetal1
     - C_c's upper plate (out), the clock generator's capacitors' upper plates, and the vdd and vss straps, which keep at least 1.83 um from every cmim
     - PIN at the straps, OBS over the rest of the macro
   * - TopMetal2
     - nothing
     - OBS over the input pair (x 61.38 to 216.22, y 138.91 to 204.55) and over C_c (x 427.9 to 495.1, y 15.0 to 145.4), 18,927 um2 in all, which the GDS marks on 134/23. Free elsewhere

A chip wire on Metal5 or TopMetal1 over the macro would land on C_c's plates, and the OBS over every layer up to TopMetal1 keeps the chip's router off them (design review, D1). TopMetal2 stays free for the chip's grid and wires, except over C_c, where a wire would couple into out and the node between C_c and R_z, and over the input pair.

Supply straps
~~~~~~~~~~~~~

Every strap is TopMetal1, 6 um wide where it runs to one block and 8 um along the edges, with the blocks' own rails reached through stacks of Via3, Via4 and TopVia1. The currents are each stage's supply current at its operating point at ff_hot, the corner that draws most, 1.94 mA in all, from the startup bench in ``make supply_corners`` (results/supply_corners.txt, at a02f4e9). In chopper mode the clock generator and the choppers' gate drive add 4.4 to 5.6 uA over the five corners. The kit's technology LEF gives a DC current density of 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 on Via1 to Via4 and 1.4 on TopVia1. We read the cut figures as mA per um2 of cut, the stricter reading, which allows 14.4 uA a Via3 or Via4 and 0.25 mA a TopVia1. Read as mA a cut, every stack would carry over 20 times more.

.. list-table::
   :header-rows: 1
   :widths: 30 18 22 30

   * - Stack, from its strap to
     - Current at ff_hot
     - Via3, Via4, TopVia1
     - Capacity, stricter reading
   * - vdd1, stage 1 (x 168.56)
     - 0.42 mA
     - 208, 208, 59
     - 3.0 mA
   * - vdd2, stage 2 (x 298.7)
     - 1.41 mA
     - 202, 202, 57
     - 2.9 mA
   * - the core's vss, stage 1's rail (x 288.7)
     - 1.83 mA, shared with the next
     - 204, 208, 59
     - 2.9 mA
   * - the core's vss, stage 2's rail (x 296.7)
     - (shared)
     - 42, 48, 13
     - 0.61 mA
   * - the bias's vdd
     - 0.11 mA
     - 56, 62, 18
     - 0.81 mA
   * - the bias's vss
     - 0.11 mA
     - 102, 134, 38
     - 1.5 mA
   * - the clock generator's vdd and vss
     - a few uA in chopper mode
     - 244, 244, 69 and 280, 280, 80
     - 3.5 and 4.0 mA
   * - the feedback network's substrate tie
     - none
     - 4, 4, 1
     - 0.06 mA

The two stacks on the core's vss carry 3.5 mA together, and the core's own Metal4 bridge between its two vss rails, 1 um wide, carries what stage 2's 1.41 mA leaves over to the larger one. A 6 um TopMetal1 strap carries 90 mA. The strap to vdd2, 176 um long, has about 0.53 ohm at Magic's 18 mohm a square, which drops 0.75 mV at 1.41 mA.

How the chip connects
~~~~~~~~~~~~~~~~~~~~~

``make`` writes the LEF to build/lef/furrow_amp.lef by Magic's lef write on the drawn GDS (layout/furrow_amp_lef.tcl), as CLASS BLOCK, SIZE 513 BY 224.5 and ORIGIN 0 0. scripts/macro_lef.py compares every PIN and OBS of it with the GDS in CI, since signoff's own check of the LEF asks only that every shape lies under a PIN or an OBS (doc/failures.rst, Magic's LEF abstract).

- The chip's TopMetal2 grid drops TopVia2 onto the vdd and vss straps wherever it crosses them outside the two keep-outs, for instance along the top and bottom straps, which run the macro's whole width. The straps' ends at the left and right edges also take a TopMetal1 wire.
- The signal pins take a Metal3 wire from outside the macro's edge. No chip wire runs over the macro on Metal1 to TopMetal1.
- Every ohm in series with ref adds to R_g's 0.865 kohm and lowers the gain by about 0.1 %, so ref wants a short, wide wire from a low-impedance source. A wire to inp adds to the source resistance and its noise.
- The feedback network senses the output at the out pin, so a load there is inside the loop, and the 12 ohm of the out track under the core is inside it too.
- The blocks tie the substrate to vss and every well to its supply. The chip keeps its substrate at vss under the macro.

Wiring between the blocks
~~~~~~~~~~~~~~~~~~~~~~~~~

``make macro_wiring`` sets the capacitance at each net in the macro's extraction against the blocks' own (scripts/macro_wiring.py, results/macro_wiring.txt, from the extractions at a02f4e9). The wiring adds 70.0 fF to p1, 62.4 fF to p2, 63.6 fF to pd, 56.1 fF to out, 21.5 fF to vbp, 14.6 fF to vcn, 11.9 fF to vcp, 9.1 fF to each of clk and chop, 7.3 fF to en, 5.2 fF to inp, 0.7 fF to fb and 0.1 fF to ref. The estimates that furrow_amp's schematic carried until the macro was drawn, 50 fF on fb and on vbp and 100 fF on each of p1 and p2, covered every one of them. The schematic has lost them, so that it matches the drawn macro in LVS. The clock generator's own bench keeps its 100 fF on each phase, and a test holds it above what the macro adds.

``make macro_records`` runs furrow_amp's benches with mismatch off at the five corners, once on the macro extracted whole (sweeps/macro.toml) and once on the blocks extracted one by one and joined by ideal wires, as CI simulates them (results/macro_records.txt, at a02f4e9).

.. list-table::
   :header-rows: 1
   :widths: 36 22 22 20

   * - Figure, worst over the five corners
     - Macro extracted whole
     - Blocks one by one
     - Corner
   * - bandwidth
     - 1.6343 MHz
     - 1.6342 MHz
     - ss_hot
   * - noise at 1 kHz and 100 kHz
     - 36.51 and 9.251 nV/rtHz
     - 36.51 and 9.251 nV/rtHz
     - ss_hot
   * - gain error
     - -0.0069 %
     - -0.0069 %
     - ff_hot
   * - swing error
     - 0.211 %
     - 0.211 %
     - ss_hot
   * - supply current, chopper mode
     - 1.942 mA
     - 1.942 mA
     - ff_hot
   * - power-down current
     - 0.114 uA
     - 0.114 uA
     - ff_hot
   * - chopper mode's offset
     - -4.1 to 12.1 uV
     - -4.9 to 11.3 uV
     - ff_cold to ss_hot

The wiring moves every continuous-mode figure by under 0.02 %. In chopper mode it raises the offset by 0.6 to 0.9 uV at every corner. We have not traced the change. The phase lines' 62 to 70 fF, which slow the phases' edges at the switches, are the likely path, since the offset that is left comes from charge moved at each edge. The other records run on the blocks one by one (see Long records and the README), and the start-up and wake-up benches wire the blocks themselves, so they do not run on the macro.

What is open
------------

The input chopper's balance holds for the 1 kohm source of the rows but not for every source: with 10 pF on inp the input current reaches -10.7 nA at ss_hot. At 1 MHz the mean offset exceeds 20 uV at ss_hot. The noise breakdown by device runs on the schematics, so that the devices keep their names. The clock generator's mismatch and the chopper-mode noise from a periodic noise analysis were not simulated. CI judges every row on the blocks extracted one by one and joined by ideal wires, and on the macro extracted whole only the bandwidth. ``make macro_records`` shows the other main figures on the macro outside CI, and the start-up and wake-up benches, which wire the blocks themselves, were not run on it. No antenna check is run, on the blocks or on the macro. signoff/pending, which CI prints, lists what the specification and its plan still ask for, and it is empty.
