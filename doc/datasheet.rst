furrow_amp datasheet
====================

furrow_amp is a low-noise, non-inverting amplifier with a gain of ten for sensor front ends on IHP SG13G2. It uses only the kit's 3.3 V MOS (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cmim capacitors, and draws 1.25 mA at 3.3 V and 27 C. Its input-referred noise is at most 9.1 nV/rtHz at 100 kHz over -40 to 125 C and 3.0 to 3.6 V.

Design
------

The amplifier is a two-stage Miller design. A PMOS pair with an NMOS mirror load drives the node n1, and an NMOS common-source stage with a PMOS current source drives the output. The compensation capacitor C_c runs from the output to n1 through the nulling resistor R_z, which is Black's R-C compensation (High Speed CMOS A/D Conversion Techniques, Section 5.3.1C). A constant-gm bias sets every current from an rppd resistor, and R_z is rppd too, so gm6 times R_z holds nearly constant over process and temperature. The gain of ten comes from ten equal rppd units, nine from the output to the inverting input and one from there to the reference pin.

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
     - PMOS pair of 800 um by 2 um a side on its own well, NMOS mirror of 120 um by 4 um, PMOS tail of 12 bias units
     - 299 uA
   * - furrow_stage2
     - NMOS common source of 480 um by 1.25 um, PMOS source of 36 bias units, C_c of 10.8 pF (two cmim), R_z of 0.67 kohm (rppd)
     - 905 uA
   * - furrow_feedback
     - ten rppd units of 10 um by 33 um, 0.865 kohm each
     - 0 at rest

furrow_core holds the two stages with C_c and R_z, and it is drawn (see Layout). The bias and the feedback network are delivered as schematics and are not drawn yet.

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

The drawn core has the pins vdd1 (stage 1 supply), vdd2 (stage 2 supply), vss, vbp (bias from furrow_bias), inp, inn and out. The two supply pins are kept apart in the layout so that the output stage's current does not flow in the pair's supply. In furrow_amp both connect to vdd and inn connects to the feedback tap.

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
     - 9.07 nV/rtHz
     - ss_hot
     - extracted core
     - met
   * - open_loop_gain
     - at least 80 dB
     - 87.4 dB
     - ff_hot, vcm 0.8 V
     - extracted core
     - met
   * - phase_margin
     - at least 55 deg
     - 58.6 deg
     - ff_cold, vcm 0.8 V
     - extracted core
     - met
   * - bandwidth
     - at least 1.5 MHz
     - 1.72 MHz
     - ss_hot
     - extracted core
     - met
   * - offset_sigma
     - at most 2 mV
     - 0.36 mV
     - ff_hot, 30 samples
     - extracted core
     - met
   * - startup
     - at most 5 us
     - 1.61 us
     - ss_hot
     - extracted core
     - met
   * - supply_current
     - at most 1.5 mA at tt
     - 1.25 mA
     - tt
     - extracted core
     - met
   * - function_typical
     - at most 1 %
     - 0.29 %
     - tt
     - extracted core
     - met
   * - function
     - at most 1 %
     - 0.39 %
     - ss_hot
     - extracted core
     - met
   * - model_agreement
     - within 15 %
     - -1.27 %
     - ff_cold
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
     - 40.8 nV/rtHz
     - ss_hot
     - extracted core
     - missed
   * - gain_error (stretch)
     - within 0.3 %
     - -0.080 %
     - ff_hot
     - extracted core
     - met
   * - gain_error_mismatch (stretch)
     - within 0.3 %
     - -0.188 %
     - ff_hot, 30 samples
     - extracted core
     - met

The function rows sweep the ideal output from 0.4 to 2.6 V and take the largest output error as a share of the 2.2 V span. The offset and gain error rows draw the kit's mismatch for every device and resistor unit, with fixed seeds. noise_1k is missed by 0.8 nV/rtHz at ss_hot, mostly from the mirror's flicker noise (see Noise). Three sizing attempts met it only by giving up margin on a binding row, and they are recorded with the design failures.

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

**Supply and headroom.** At 3.0 V there is no room for cascodes, so both stages are simple. The input common mode of 0.8 to 1.2 V sits near the low rail, which calls for a PMOS pair. Its wells are tied to the tail so that it has no body effect and keeps its headroom at 1.2 V, as Black does for his source follower (Section 5.1.2). The output must swing from 0.4 to 2.6 V, so M6 and M7 run in moderate inversion with vdsat under 0.27 V and 0.20 V at the fast and hot corner. The second stage takes 900 uA, which keeps gm6 and the second pole high enough for the phase margin at ff_cold, where the unity-gain frequency is highest.

**The input pair for thermal and flicker noise.** In Black's noise analysis (Section 5.7, Eqs. 5.62 to 5.67) the thermal term of each device goes as 1/gm and the flicker term as 1/(WL). The 100 kHz figure is set by gm1, so the pair runs at 150 uA a side in moderate inversion (gm/Id near 10) for 1.56 mS at tt. The 1 kHz figure is set by area, so each side is 800 um by 2 um. Black suggests a PMOS load under an NMOS driver for low flicker noise (Eq. 5.67), but our input range needs the PMOS pair, so the NMOS mirror carries the heavier flicker noise. We made it 120 um by 4 um, and a longer mirror would put its pole too close to the unity-gain frequency. The mirror still gives two thirds of the noise power at 1 kHz, which is why noise_1k is just missed.

**R_z from rppd.** Black generates the nulling resistance with a triode MOS whose gate bias makes its R_ds track 1/gm of the driver (Fig. 5.13, Eqs. 5.37 and 5.38). At 3.3 V such a device has little overdrive to spare, and its resistance would move with n1 and the output. We use an rppd strip of 4 um by 10 um instead. The constant-gm bias makes gm6 inversely proportional to its own rppd resistor, so gm6 times R_z is a ratio of two rppd values and device sizes, which the next section shows over the corners. Black places the zero atop the second pole with r_f = (C_L + C_f)/(gm2 C_f) (Eq. 5.33). In unity gain the pair's gates add about 3 pF to the 10 pF load, which gives about 0.3 kohm. We take twice that, which moves the zero into the left half plane near 28 MHz at tt, close to the unity-gain frequency, where its phase lead holds the margin at ff_cold. C_c is cmim, which the kit models with no voltage coefficient and 3.6 ppm/K, so in simulation the zero does not move with the output level as Black warns it would with a diffused bottom plate.

Tracking of the zero
--------------------

The model bench measures gm6 and the compensation branch alone at each corner (R_z and C_c, with the bias line held at AC ground so that only the branch is seen). ``make model_records`` collects them in results/zero_tracking.txt. The zero lies at gm6 / (2 pi C_c (gm6 R_z - 1)). Against it we set a fixed resistor of R_z's tt value, 655.5 ohm, at every corner.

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
     - 7.52
     - 655.5
     - 4.93
     - 27.9
     - 4.93
     - 27.9
   * - ss_cold
     - 6.93
     - 714.9
     - 4.95
     - 23.3
     - 4.54
     - 26.0
   * - ss_hot
     - 6.37
     - 733.7
     - 4.68
     - 23.0
     - 4.18
     - 26.6
   * - ff_cold
     - 8.77
     - 585.8
     - 5.14
     - 34.3
     - 5.75
     - 29.9
   * - ff_hot
     - 7.84
     - 600.6
     - 4.71
     - 34.2
     - 5.14
     - 30.7

With rppd, gm6 R_z stays within 4.68 to 5.14 (about 5 % either side of tt). A fixed resistor would let it spread from 4.18 to 5.75 (about 16 % either side). The zero frequency itself still moves with gm6 / C_c, as the unity-gain frequency does, so its place relative to the unity-gain frequency is what the tracking keeps.

Supply current
--------------

The supply_current row binds at tt alone, where the specification sets 1.5 mA. The constant-gm bias holds gm nearly constant, so its current rises where the mobility falls (hot) and where the resistors are low (bcs). The fast and hot corners therefore draw more than the limit. The five corners come from ``make supply_corners`` (results/supply_corners.txt) and the crossed corners from ``make crossings`` (results/crossings.txt), both on the extracted core.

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
     - 1.25
   * - ss_cold
     - ss, wcs
     - 3.0
     - -40
     - 0.95
   * - ss_hot
     - ss, wcs
     - 3.0
     - 125
     - 1.35
   * - ff_cold
     - ff, bcs
     - 3.6
     - -40
     - 1.29
   * - ff_hot
     - ff, bcs
     - 3.0
     - 125
     - 1.76
   * - ss_bcs_cold
     - ss, bcs
     - 3.0
     - -40
     - 1.29
   * - ss_bcs_hot
     - ss, bcs
     - 3.0
     - 125
     - 1.82
   * - ff_wcs_cold
     - ff, wcs
     - 3.6
     - -40
     - 0.96
   * - ff_wcs_hot
     - ff, wcs
     - 3.6
     - 125
     - 1.31
   * - ss_cold_high
     - ss, wcs
     - 3.6
     - -40
     - 0.99
   * - ff_hot_high
     - ff, bcs
     - 3.6
     - 125
     - 1.81

Noise
-----

``make noise_breakdown`` splits the input-referred noise by device at ss_hot, the worst corner, from .noise on the schematic (results/noise_breakdown.txt). It runs on the schematic because the extracted core renumbers its devices. Its totals, 40.9 and 9.37 nV/rtHz, are close to the extracted core's 40.8 and 9.07 nV/rtHz.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Devices
     - Share at 1 kHz
     - Share at 100 kHz
   * - mirror M3, M4
     - 66 %
     - 33 %
   * - pair M1, M2
     - 33 %
     - 45 %
   * - R_g
     - 1 %
     - 20 %
   * - R_f, nine units
     - 0 %
     - 2 %
   * - everything else
     - under 0.1 %
     - 0.1 %

At 100 kHz the noise is mostly thermal, and R_g's share is the price of a network under 10 kohm. At 1 kHz it is flicker noise of the mirror and the pair. A chopper around the first stage would remove that part, and is left for later work.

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
     - 2.281
     - 2.308
     - -1.17 %
     - 32.18 / 32.18
     - 7.139 / 7.140
     - 1.553
   * - ss_cold
     - 1.986
     - 2.009
     - -1.11 %
     - 27.36 / 27.36
     - 6.327 / 6.327
     - 1.506
   * - ss_hot
     - 1.697
     - 1.717
     - -1.13 %
     - 40.80 / 40.80
     - 9.069 / 9.070
     - 1.291
   * - ff_cold
     - 3.168
     - 3.209
     - -1.27 %
     - 25.75 / 25.75
     - 5.696 / 5.696
     - 1.894
   * - ff_hot
     - 2.632
     - 2.666
     - -1.25 %
     - 38.47 / 38.47
     - 8.216 / 8.217
     - 1.587

The model's bandwidth is 1.1 to 1.3 % under the transistors' at every corner, within the specification's 15 %. Its noise agrees at 1 kHz and 100 kHz by construction, because the fit passes through those points. The figures come from the model bench in the CI run.

Long records
~~~~~~~~~~~~

``make model_records`` runs the model bench at the five corners and then the long records on the filled models (model/records.py). The results are in results/model_noise.txt and results/model_distortion.txt. Each record also runs on the transistors, so that the model's share is plain. The transistor distortion run takes several minutes, so it is made at tt alone.

The noise spectrum runs from 0.1 Hz to 10 MHz. Integrated over 0.1 Hz to 1 MHz, the input-referred noise of the model is 7.86 uV rms at tt and 9.98 uV rms at ss_hot, against 7.88 and 10.03 uV rms on the transistors. The model reads 6 % low at 0.1 Hz, where the transistors' flicker noise is a little steeper than the fitted exponent, and up to 8 % low at 10 MHz, where the second stage's noise shows on the transistors and not in the model.

A 1 kHz sine that takes the output from 0.4 V to 2.6 V gives a THD of 0.0008 % (-102 dB) on the model at tt, and 0.0006 to 0.0011 % over the five corners. On the transistors at tt it is 0.0013 % (-98 dB), with a third harmonic 3.6 times the model's. The model's only nonlinear parts are its current limits and output clamps, which stay far from their limits at this level, and the feedback network, which is the kit's rppd in both runs. It leaves out the change of gm and output resistance with the output level, which the transistors add, so its distortion is a lower bound and the transistor figure at tt is the one to quote.

Layout
------

.. figure:: furrow_core_layout.png

   furrow_core as drawn by layout/furrow_core.py, 357 um by 123 um.

From left to right the core holds the input spines, stage 1, the n1 and bias spines with R_z beneath them, stage 2, the output spine and C_c. The pair is drawn as 8 units a side in common centroid, in four rows with a dummy at each row end. ``signoff run signoff/furrow_core.toml`` finds no DRC error and an LVS match, and holds the phase margin after extraction at tt (68.1 deg), ss_hot (75.3 deg) and ff_cold (58.6 deg). The kit's extraction rules count poly capacitance over every gate as well, so the extracted figures are slightly pessimistic. No antenna check is run.

What is open
------------

The stretch row noise_1k is missed at ss_hot, as above. The bias and the feedback network are not drawn, so their wiring parasitics are estimated as 50 fF wire loads on vbp and on the feedback tap. Everything still open is listed in signoff/pending, which CI prints.
