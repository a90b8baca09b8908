furrow_amp datasheet
====================

furrow_amp is a low-noise, non-inverting amplifier with a gain of ten for sensor front ends on IHP SG13G2. It uses only the kit's 3.3 V MOS (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cmim capacitors, and draws 1.36 mA at 3.3 V and 27 C. Its input-referred noise is at most 9.1 nV/rtHz at 100 kHz over -40 to 125 C and 3.0 to 3.6 V, and in chopper mode an estimated 8.6 nV/rtHz at 1 kHz and 10.4 nV/rtHz at 10 Hz.

Design
------

The amplifier is a two-stage Miller design. A PMOS pair with an NMOS mirror load drives the node n1, and an NMOS common-source stage with a PMOS current source drives the output. The compensation capacitor C_c runs from the output to n1 through the nulling resistor R_z, which is Black's R-C compensation (High Speed CMOS A/D Conversion Techniques, Section 5.3.1C). A constant-gm bias sets every current from an rppd resistor, and R_z is rppd too, so gm6 times R_z holds nearly constant over process and temperature. The gain of ten comes from ten equal rppd units, nine from the output to the inverting input and one from there to the reference pin. In chopper mode two choppers around the first stage move its flicker noise and random offset to the chop frequency (see Chopper mode).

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
     - constant-gm beta multiplier with K = 4, 3.5 kohm rppd resistor, start-up that lets go near 1 uA of loop current
     - 51 uA
   * - furrow_stage1
     - PMOS pair of 800 um by 2 um a side on its own well, NMOS mirror of 120 um by 4.5 um, PMOS tail of 12 bias units, the input chopper CH1 and the output chopper CH2
     - 299 uA
   * - furrow_stage2
     - NMOS common source of 480 um by 1.25 um, PMOS source of 40 bias units, C_c of 10.8 pF (two cmim), R_z of 0.67 kohm (rppd)
     - 1005 uA
   * - furrow_clockgen
     - 3.3 V gates that make the break-before-make phases p1 and p2 from clk
     - 0 at rest, 2.2 uA at 500 kHz
   * - furrow_feedback
     - ten rppd units of 10 um by 33 um, 0.865 kohm each
     - 0 at rest

furrow_core holds the two stages with the choppers, C_c and R_z, and it is drawn (see Layout). The bias, the clock generator and the feedback network are delivered as schematics and are not drawn yet.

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

The drawn core has the pins vdd1 (stage 1 supply), vdd2 (stage 2 supply), vss, vbp (bias from furrow_bias), inp, inn, out, and the phases p1 and p2 from furrow_clockgen. The two supply pins are kept apart in the layout so that the output stage's current does not flow in the pair's supply. In furrow_amp both connect to vdd and inn connects to the feedback tap.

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

Each row below is judged by ``signoff run signoff/furrow_amp.toml``, the run that CI makes through ``make test``. Every transistor bench simulates furrow_core as extracted from its layout (capacitance only), with the bias and the feedback network as schematics. The model rows come from the model bench in the same run, which fills the Verilog-A model from block simulations of that extracted core at each corner. Worst means the worst over the five corners, and over both input common modes where the row sweeps them.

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
     - 9.08 nV/rtHz
     - ss_hot
     - extracted core
     - met
   * - open_loop_gain
     - at least 80 dB
     - 88.0 dB
     - ff_hot, vcm 0.8 V
     - extracted core
     - met
   * - phase_margin
     - at least 55 deg
     - 57.9 deg
     - ff_cold, vcm 1.2 V
     - extracted core
     - met
   * - bandwidth
     - at least 1.5 MHz
     - 1.73 MHz
     - ss_hot
     - extracted core
     - met
   * - offset_sigma
     - at most 2 mV
     - 0.27 mV
     - ff_hot, 30 samples
     - extracted core
     - met
   * - startup
     - at most 5 us
     - 1.64 us
     - ss_hot
     - extracted core
     - met
   * - supply_current
     - at most 1.5 mA at tt
     - 1.36 mA
     - tt
     - extracted core
     - met
   * - function_typical
     - at most 1 %
     - 0.28 %
     - tt
     - extracted core
     - met
   * - function
     - at most 1 %
     - 0.38 %
     - ss_hot
     - extracted core
     - met
   * - model_agreement
     - within 15 %
     - -1.85 %
     - ff_hot
     - model and extracted core
     - met
   * - model_bandwidth
     - at least 1.5 MHz
     - 1.70 MHz
     - ss_hot
     - model
     - met
   * - noise_1k (stretch)
     - at most 40 nV/rtHz
     - 38.3 nV/rtHz
     - ss_hot
     - extracted core
     - met
   * - gain_error (stretch)
     - within 0.3 %
     - -0.067 %
     - ff_hot
     - extracted core
     - met
   * - gain_error_mismatch (stretch)
     - within 0.3 %
     - -0.222 %
     - ff_hot, 30 samples
     - extracted core
     - met

The function rows sweep the ideal output from 0.4 to 2.6 V and take the largest output error as a share of the 2.2 V span. The offset and gain error rows draw the kit's mismatch for every device and resistor unit, with fixed seeds. All of these are continuous mode, with chop low and the clock stopped. noise_1k is met since the mirror went to 4.5 um when the first stage was redrawn for the chopper mode, and it is 38.8 nV/rtHz at the crossed corner ss_bcs_hot.

Curves
------

The plots are drawn by ``make datasheet_plots`` (doc/datasheet_plots.py), which runs ``signoff sim`` on the benches with furrow_core extracted and plots what they write.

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

**Supply and headroom.** At 3.0 V there is no room for cascodes, so both stages are simple. The input common mode of 0.8 to 1.2 V sits near the low rail, which calls for a PMOS pair. Its wells are tied to the tail so that it has no body effect and keeps its headroom at 1.2 V, as Black does for his source follower (Section 5.1.2). The output must swing from 0.4 to 2.6 V, so M6 and M7 run in moderate inversion with vdsat under 0.27 V and 0.20 V at the fast and hot corner. The second stage takes 1000 uA, which keeps gm6 and the second pole high enough for the phase margin at ff_cold, where the unity-gain frequency is highest, with the choppers in the loop.

**The input pair for thermal and flicker noise.** In Black's noise analysis (Section 5.7, Eqs. 5.62 to 5.67) the thermal term of each device goes as 1/gm and the flicker term as 1/(WL). The 100 kHz figure is set by gm1, so the pair runs at 150 uA a side in moderate inversion (gm/Id near 10) for 1.56 mS at tt. The 1 kHz figure is set by area, so each side is 800 um by 2 um. Black suggests a PMOS load under an NMOS driver for low flicker noise (Eq. 5.67), but our input range needs the PMOS pair, so the NMOS mirror carries the heavier flicker noise. We made it 120 um by 4.5 um, and a longer mirror would put its pole too close to the unity-gain frequency. The mirror still gives most of the noise power at 1 kHz in continuous mode, and chopper mode removes it.

**R_z from rppd.** Black generates the nulling resistance with a triode MOS whose gate bias makes its R_ds track 1/gm of the driver (Fig. 5.13, Eqs. 5.37 and 5.38). At 3.3 V such a device has little overdrive to spare, and its resistance would move with n1 and the output. We use an rppd strip of 4 um by 10 um instead. The constant-gm bias makes gm6 inversely proportional to its own rppd resistor, so gm6 times R_z is a ratio of two rppd values and device sizes, which the next section shows over the corners. Black places the zero atop the second pole with r_f = (C_L + C_f)/(gm2 C_f) (Eq. 5.33). In unity gain the pair's gates add about 3 pF to the 10 pF load, which gives about 0.3 kohm. We take twice that, which moves the zero into the left half plane near 28 MHz at tt, close to the unity-gain frequency, where its phase lead holds the margin at ff_cold. C_c is cmim, which the kit models with no voltage coefficient and 3.6 ppm/K, so in simulation the zero does not move with the output level as Black warns it would with a diffused bottom plate.

Tracking of the zero
--------------------

The model bench measures gm6 and the compensation branch alone at each corner (R_z and C_c, with the bias line held at AC ground so that only the branch is seen). ``make model_records`` collects them in results/zero_tracking.txt. The zero lies at gm6 / (2 pi C_c (gm6 R_z - 1)). Against it we set a fixed resistor of R_z's tt value, 655.6 ohm, at every corner.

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
     - 655.6
     - 5.26
     - 27.5
     - 5.26
     - 27.5
   * - ss_cold
     - 7.39
     - 715.0
     - 5.29
     - 22.9
     - 4.85
     - 25.6
   * - ss_hot
     - 6.79
     - 733.7
     - 4.98
     - 22.7
     - 4.45
     - 26.2
   * - ff_cold
     - 9.36
     - 585.8
     - 5.48
     - 33.8
     - 6.14
     - 29.5
   * - ff_hot
     - 8.34
     - 600.6
     - 5.01
     - 33.7
     - 5.47
     - 30.3

With rppd, gm6 R_z stays within 4.98 to 5.48 (about 5 % either side of tt). A fixed resistor would let it spread from 4.45 to 6.14 (about 16 % either side). The zero frequency itself still moves with gm6 / C_c, as the unity-gain frequency does, so its place relative to the unity-gain frequency is what the tracking keeps.

Supply current
--------------

The supply_current row binds at tt alone, where the specification sets 1.5 mA. The constant-gm bias holds gm nearly constant, so its current rises where the mobility falls (hot) and where the resistors are low (bcs). The fast and hot corners therefore draw more than the limit. In chopper mode each figure rises by 2 to 3 uA, the clock generator's current and the switches' gate charge at 500 kHz. The five corners come from ``make supply_corners`` (results/supply_corners.txt) and the crossed corners from ``make crossings`` (results/crossings.txt), both on the extracted core.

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
     - 1.36
   * - ss_cold
     - ss, wcs
     - 3.0
     - -40
     - 1.03
   * - ss_hot
     - ss, wcs
     - 3.0
     - 125
     - 1.46
   * - ff_cold
     - ff, bcs
     - 3.6
     - -40
     - 1.39
   * - ff_hot
     - ff, bcs
     - 3.0
     - 125
     - 1.90
   * - ss_bcs_cold
     - ss, bcs
     - 3.0
     - -40
     - 1.39
   * - ss_bcs_hot
     - ss, bcs
     - 3.0
     - 125
     - 1.97
   * - ff_wcs_cold
     - ff, wcs
     - 3.6
     - -40
     - 1.04
   * - ff_wcs_hot
     - ff, wcs
     - 3.6
     - 125
     - 1.42
   * - ss_cold_high
     - ss, wcs
     - 3.6
     - -40
     - 1.07
   * - ff_hot_high
     - ff, bcs
     - 3.6
     - 125
     - 1.96

Noise
-----

``make noise_breakdown`` splits the input-referred noise by device at ss_hot, the worst corner, from .noise on the schematic (results/noise_breakdown.txt). It runs on the schematic because the extracted core renumbers its devices, and it is continuous mode. Its totals, 38.3 and 9.38 nV/rtHz, are close to the extracted core's 38.3 and 9.08 nV/rtHz.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Devices
     - Share at 1 kHz
     - Share at 100 kHz
   * - mirror M3, M4
     - 61 %
     - 29 %
   * - pair M1, M2
     - 37 %
     - 45 %
   * - R_g
     - 1 %
     - 20 %
   * - input chopper CH1, the two switches on
     - 0.2 %
     - 4 %
   * - R_f, nine units
     - 0 %
     - 2 %
   * - everything else
     - under 0.1 %
     - 0.1 %

At 100 kHz the noise is mostly thermal, and R_g's share is the price of a network under 10 kohm. At 1 kHz it is flicker noise of the mirror and the pair, which chopper mode removes (see Chopper mode).

Chopper mode
------------

Chopper mode removes the first stage's flicker noise and its random offset, which set the noise below about 20 kHz and the untrimmed offset in continuous mode. The mode pin chop selects it, and the chip supplies the chop clock on clk. In continuous mode the amplifier is the one described above, and every row of the specification is met there.

The first stage is built as two half-circuits. M1's drain is wired to M3's drain (node left) and M2's to M4's (node right). The input chopper CH1 swaps inp and inn at the pair's gates, and the output chopper CH2 joins left to the mirror's gates g and right to n1 in phase 1, and the reverse in phase 2. M3 and M4 therefore take turns as the mirror's diode, and the input's signal always reaches n1 with one sign. The pair's and the mirror's flicker noise and offset reach n1 with a sign that flips every half period, so they move to the chop frequency and its odd harmonics. No switch carries DC current. The signal is at baseband from n1 on, so C_c, R_z and the second stage are those of continuous mode.

::

               CH1                          CH2
   inp --x--+-- gate_right (M2)    left  (M1, M3 drains) --x--+-- g  (gates of M3, M4)
         \/ |                                               \/ |
   inn --x--+-- gate_left  (M1)    right (M2, M4 drains) --x--+-- n1 (to M6)
          p1 p2                                            p1 p2

Both choppers are four NMOS switches at minimum length (furrow_chopper). CH1 is 54 um wide, 85.1 ohm a switch at ss_hot and vcm = 1.2 V with the kit's series resistance (switch bench, CI run), so its two switches in the input path add 1.95 nV/rtHz. CH2 is 18 um wide, 68 ohm at ff_cold, and adds about 70 fF to each of g and n1. furrow_clockgen makes the two phases from clk with 3.3 V gates: a NAND gates the clock with chop, two NOR gates each drive their phase line, and each phase is sensed at its line and holds the other back through an rppd and cmim delay.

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
     - design. The rows run at 500 kHz, and 200 kHz and 1 MHz were not simulated
   * - Levels
     - vss and vdd
     - design. The benches drive clk and chop through 1 kohm with 2 ns edges
   * - Gap between p1 and p2, both under 1.0 V
     - 3.2 ns (ff_cold) to 6.0 ns (ss_hot)
     - clockgen bench, schematic, CI run
   * - Edges of p1 and p2 into both choppers
     - under 0.7 ns, 10 to 90 %
     - clockgen bench, schematic
   * - Clock generator current at 500 kHz
     - 2.2 uA at tt
     - clockgen bench, schematic

The gap level of 1.0 V lies under the gate voltage at which a CH1 switch with its source at 0.6 V starts to conduct at ff_hot (1.07 V), so that inp is never joined to inn and g never to n1. With chop low, p1 is held high and p2 low whether the clock runs or not. ``make continuous_clock`` runs the amplifier in continuous mode with the clock stopped and then running, and the output moves by at most 0.0004 uV at every corner (results/continuous_clock.txt, extracted core).

Figures in chopper mode
~~~~~~~~~~~~~~~~~~~~~~~

These rows are the project's own, in signoff/furrow_amp.toml beside the locked ones, and are held like them. Every bench simulates the extracted core. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise rows are estimates from .noise, as described below.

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
     - 57.9 deg
     - ff_cold, vcm 1.2 V
     - extracted core
     - met
   * - chop_function
     - at most 1 %
     - 0.70 %
     - ss_hot
     - extracted core
     - met
   * - chop_offset_sigma
     - at most 20 uV
     - 3.05 uV
     - ss_hot, 10 samples
     - extracted core
     - met
   * - chop_offset_mean
     - printed
     - -121 to -350 uV
     - tt, ss_hot and ff_cold, 10 samples
     - extracted core
     - printed
   * - chop_noise_1k
     - at most 12 nV/rtHz
     - 8.55 nV/rtHz
     - ss_hot
     - extracted core, estimate from .noise
     - met
   * - chop_noise_10
     - at most 15 nV/rtHz
     - 10.4 nV/rtHz
     - ss_hot
     - extracted core, estimate from .noise
     - met
   * - chop_supply_current
     - at most 1.5 mA at tt
     - 1.36 mA
     - tt
     - extracted core
     - met
   * - chop_startup
     - at most 5 us
     - 2.27 us
     - ss_hot
     - extracted core
     - met
   * - chop_ripple
     - printed
     - 88 to 97 mV peak to peak
     - tt, 10 samples
     - extracted core
     - printed
   * - clock_gap
     - printed
     - 3.21 to 6.04 ns
     - ff_cold to ss_hot
     - schematic
     - printed
   * - ch1_resistance
     - printed
     - 85.1 ohm
     - ss_hot, vcm 1.2 V
     - schematic
     - printed

What chopping removes and what it leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Chopping removes the spread of the offset over mismatch. offset_sigma is 0.27 mV in continuous mode and chop_offset_sigma 3.05 uV in chopper mode. It does not remove the systematic offset (design review, C1). g sits at Vgs3 and n1 at Vgs6, about 0.1 V apart at tt, and the side whose drain is on n1 is always the side that the input drives, so the drain-voltage error keeps its sign in both phases. The charge that the drain nodes carry between g and n1 at each edge moves it too. The mean over the mismatch samples is that systematic offset.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - chopper mode, mean of 10 samples (uV)
     - chopper mode, sigma of 10 samples (uV)
     - continuous mode, mismatch off (uV)
     - continuous mode, sigma of 30 samples (uV)
   * - tt
     - -194.7
     - 2.50
     - -220
     - 261
   * - ss_hot
     - -349.8
     - 3.05
     - -318
     - 267
   * - ff_cold
     - -121.3
     - 2.43
     - -189
     - 252

The chopper-mode columns are chop_offset_mean and chop_offset_sigma of the CI run, and the continuous columns are offset_sigma of the same run and the offset bench with mismatch off (``signoff sim signoff/furrow_amp.toml offset --samples 0``), all on the extracted core. At every corner the mean in chopper mode is of the same size as the continuous mode's offset with mismatch off, so chopping leaves it where it was.

Chopping removes the pair's and the mirror's flicker noise, which is most of the noise below 20 kHz. It leaves their white noise and the noise of everything outside the choppers: the tail, CH1, the second stage, the bias and the feedback network. At 10 Hz the largest of those at ss_hot are the bias's PMOS diode (flicker noise through vbp into the tail and M7) and R_g.

Ripple
~~~~~~

The removed offset becomes a square wave at the chop frequency, about ten times the random offset at the output. On top of it each clock edge gives a glitch of a few tens of nanoseconds. When CH2 swaps the drain nodes, the node that sat at g is joined to n1 and carries its charge there, and CH2's own channel charge lands on n1 and g. At gain 10 the output ripple over one period is 88 to 97 mV peak to peak at tt (chop_ripple, 10 mismatch samples), nearly all of it the glitches, which settle within about 20 ns of each edge. The IP does not filter the ripple. The chip must filter it where the signal is digitised, with a sinc decimator that has a notch at the chop frequency or an anti-alias filter well under it, and the converter's input must accept the glitches' swing.

Noise
~~~~~

.. figure:: chopper_noise.png

   Input-referred noise at gain 10 in continuous mode and in chopper mode with a 500 kHz clock, at tt, ss_hot and ff_cold. Chopper mode is an estimate from .noise, as described below.

The chop_noise bench (benches/chop_noise.py, scripts/chop_noise.py) runs .noise on the whole amplifier in each static phase. It splits the devices by the nets on their terminals, since the extracted core renumbers them: a device with a terminal on left or right is inside the choppers (the pair, the mirror and CH2), and every other device is outside. The shares inside are modulated by the square wave, S(f) = sum over odd k up to 101 of (2 / (k pi))^2 [S_in(abs(f - k f_chop)) + S_in(f + k f_chop)], plus the white remainder beyond the last k, and the shares outside are added unchanged (design review, C3). The two phases' powers are averaged. ``make chop_noise`` writes the estimate from 0.1 Hz to 10 MHz at the five corners beside continuous mode (results/chop_noise.txt).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - 10 Hz, chopper (estimate) / continuous (nV/rtHz)
     - 1 kHz, chopper (estimate) / continuous (nV/rtHz)
   * - tt
     - 7.75 / 346
     - 6.69 / 30.2
   * - ss_cold
     - 6.66 / 295
     - 5.97 / 25.7
   * - ss_hot
     - 10.4 / 437
     - 8.55 / 38.3
   * - ff_cold
     - 6.16 / 281
     - 5.32 / 24.2
   * - ff_hot
     - 10.3 / 416
     - 7.71 / 36.1

The figures come from ``make chop_noise`` on the extracted core, and the chopper-mode rows of the CI run read the same bench.

Below about 1 Hz the chopper-mode estimate rises again, to 84 nV/rtHz at ss_hot and 96 nV/rtHz at ff_hot at 0.1 Hz, from the flicker noise outside the choppers.

Supply current
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Mode at tt
     - Current (mA)
     - Source
   * - continuous
     - 1.36
     - supply_current, CI run
   * - chopper, 500 kHz
     - 1.36
     - chop_supply_current, CI run

The clock generator draws about 2 uA at 500 kHz, and the switches' gate charge a few uA more.

Verilog-A model
---------------

model/furrow_amp.va stands for furrow_bias and furrow_core together (pins vdd, vss, inp, inn, out), and is used with the real feedback network. ``make`` compiles it with OpenVAF into build/model/furrow_amp.osdi. It holds the first stage as a transconductance gm1 into ro1 and C1 at n1, the second stage as gm6 into ro2 and C2 at the output, C_c in series with R_z from the output to n1, the input capacitance C_in, and an input-referred noise source with a white part and a 1/f part. The stage currents are limited smoothly by tanh to the tail current and to the output stage's source and sink currents, which gives slewing, and soft clamps hold the output inside its swing. It uses only continuous-time operators. Its supply pin draws the idle current, and the signal currents return through vss.

The model bench (``python3 model/bench.py``, a command bench in signoff/furrow_amp.toml) fills every parameter from simulations of the blocks at the corner it is given. It holds the core and bias at their operating point with the loop closed at DC only, drives the input, n1 and the output in turn with the other two held at AC ground, and reads the admittances at 10 Hz (gm and output resistances) and 1 MHz (capacitances, C_c and R_z). The noise comes from .noise on the same circuit at 10 Hz, 1 kHz and 100 kHz, which fixes the white level, the 1/f coefficient and its exponent. The output stage's currents come from an overdriven operating point, and the swing from a DC sweep of the gain-10 amplifier. The bench then runs the closed_loop and noise benches on the transistors and on the model, each run by itself.

R_z in the model is the effective series resistance of the compensation branch at 1 MHz, 716 ohm at tt against 655 ohm for the branch alone. The output also reaches n1 through M7's gate-drain capacitance, the bias line and the tail, and the model folds that path into R_z.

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
     - 2.295
     - 2.329
     - -1.47 %
     - 30.19 / 30.19
     - 7.107 / 7.107
     - 1.553
   * - ss_cold
     - 1.997
     - 2.025
     - -1.36 %
     - 25.71 / 25.71
     - 6.306 / 6.306
     - 1.506
   * - ss_hot
     - 1.705
     - 1.732
     - -1.57 %
     - 38.27 / 38.27
     - 9.084 / 9.084
     - 1.291
   * - ff_cold
     - 3.193
     - 3.243
     - -1.52 %
     - 24.23 / 24.23
     - 5.658 / 5.659
     - 1.893
   * - ff_hot
     - 2.650
     - 2.700
     - -1.85 %
     - 36.14 / 36.14
     - 8.225 / 8.225
     - 1.586

The model's bandwidth is 1.4 to 1.9 % under the transistors' at every corner, within the specification's 15 %. Its noise agrees at 1 kHz and 100 kHz by construction, because the fit passes through those points. The figures come from the model bench in the CI run.

Long records
~~~~~~~~~~~~

``make model_records`` runs the model bench at the five corners and then the long records on the filled models (model/records.py). The results are in results/model_noise.txt and results/model_distortion.txt. Each record also runs on the transistors, so that the model's share is plain. The transistor distortion run takes several minutes, so it is made at tt alone.

The noise spectrum runs from 0.1 Hz to 10 MHz. Integrated over 0.1 Hz to 1 MHz, the input-referred noise of the model is 7.78 uV rms at tt and 9.93 uV rms at ss_hot, against 7.80 and 9.98 uV rms on the transistors. These records are continuous mode. The model reads 6 % low at 0.1 Hz, where the transistors' flicker noise is a little steeper than the fitted exponent, and up to 8 % low at 10 MHz, where the second stage's noise shows on the transistors and not in the model.

A 1 kHz sine that takes the output from 0.4 V to 2.6 V gives a THD of 0.0006 % (-105 dB) on the model at tt, and 0.0005 to 0.0008 % over the five corners. On the transistors at tt it is 0.0013 % (-98 dB), with a third harmonic 4.5 times the model's. The model's only nonlinear parts are its current limits and output clamps, which stay far from their limits at this level, and the feedback network, which is the kit's rppd in both runs. It leaves out the change of gm and output resistance with the output level, which the transistors add, so its distortion is a lower bound and the transistor figure at tt is the one to quote.

Layout
------

.. figure:: furrow_core_layout.png

   furrow_core as drawn by layout/furrow_core.py, 377 um by 143 um.

From left to right the core holds the input spines, stage 1, the n1 and bias spines with R_z beneath them, stage 2, the output spine and C_c. Stage 1 holds, from the bottom up, the input chopper, the output chopper, the mirror, the pair and the tail. The pair is drawn as 8 units a side in common centroid, in four rows with a dummy at each row end, and the mirror as 4 units a side in the order ABBAABBA with a dummy at each end. The phase lines p1 and p2 run from the choppers' gate straps to two spines of their own to the right of the choppers, so that they cross no input, g or n1 wire, and the tie strap of each chopper row lies between its switches and the row above as a grounded shield. ``signoff run signoff/furrow_core.toml`` finds no DRC error and an LVS match, and holds the phase margin after extraction at tt (66.3 deg), ss_hot (72.1 deg) and ff_cold (57.9 deg) in continuous mode. The kit's extraction rules count poly capacitance over every gate as well, so the extracted figures are slightly pessimistic. No antenna check is run.

What is open
------------

The bias, the clock generator and the feedback network are not drawn, so their wiring parasitics are estimated as wire loads on vbp, the feedback tap and the phase lines. The clock rates of 200 kHz and 1 MHz, the clock generator's mismatch, and chopper-mode noise from a periodic noise analysis were not simulated. The planted fault mirror_diode_kept is not caught by chop_phase_margin and stays as a listed miss. Everything still open is listed in signoff/pending, which CI prints.
