Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the limits and the plan. They worked concrete cases by hand with the kit's parameters and reported eleven faults, each with its failing case. The plan was fixed for every one and no limit was eased. The table keeps each finding with the test or run that covers it and its status on the current schematic.

The figures in the status column of rows R1 to P5 come from ``signoff run signoff/furrow_amp.toml`` in the CI run at 702e303, in which every bench simulated furrow_core extracted from its layout with the bias, the clock generator and the feedback network as schematics, unless the row names another run. They were not rewritten when the other blocks were drawn. The README gives every row's figure from the CI run at 1a09f5e, with every block extracted, and every row named here is still met there. None comes from the model. Rows R12 to R14 came from a later review of the first cut, made from its cells, decks and runs before the sizes were frozen and the core was drawn. That work changed sizes only, so no new review of the architecture was needed. Rows C1 to C4 came from the review of the chopper mode, which changes the architecture, and was made before its design by a reviewer who had only the specification, the plan and the cells as built. R15 came from the same round, on the mirror's layout. Rows P1 to P5 came from the review of the precision chopper mode (a cascoded first stage and a balanced input chopper), made before its design by one reviewer who had only the specification, the plan, the cells as built and their measured operating points. The statuses give the core as it stands, with the cascodes and the balanced input chopper. Rows D1 and D2 came from the review of the power-down mode and the drawn blocks and macro, made before their design by one reviewer who had the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - M6 at the mirror's current density and L is in triode at a 0.4 V output and at vcm = 0.8 V, and the gain falls to 55 to 60 dB.
     - high
     - M6 is sized for its own job, 480 um by 1.25 um with a vdsat of 0.20 V at tt and 0.26 V at ff_hot. The mirror is widened so that Vgs3 comes down towards Vgs6.
     - open_loop_gain at vcm 0.8 and 1.2 V at every corner, function at ff_hot, and the offset bench's systematic offset with mismatch off.
     - Met. Gain is 106.4 dB at worst (ff_hot, vcm = 0.8 V), up from 88.0 dB before the cascodes. The systematic offset from ``signoff sim signoff/furrow_amp.toml offset --samples 0`` is under 1 uV in size at every corner, since the cascodes hold the mirror's drains at one voltage and g sits within 8 mV of n1 (R14, P3).
   * - R2
     - Without the mirror's flicker noise the budget is wrong, and a 2 um mirror gives 13.5 to 15 nV/rtHz at 100 kHz and ss_hot.
     - high
     - The mirror's L is 4.5 um, not the 6 to 8 um of the plan, because at 6 um its pole fell below 2 GBW. It was 4 um until the first stage was redrawn for the chopper mode, when it went to 4.5 um for noise_1k and the second stage's current was raised to hold the phase margin (doc/failures.rst). Its flicker term is counted at the corners by .noise.
     - noise_100k at every corner, and a noise breakdown by device at ss_hot for the datasheet.
     - noise_100k met, 9.25 nV/rtHz at ss_hot (9.08 before the cascodes and the wider mirror). ``make noise_breakdown`` gives the breakdown by device (results/noise_breakdown.txt). At 100 kHz the pair gives 44 % of the noise power, the mirror 32 %, R_g 19 % and CH1 3 %, and the cascodes under 0.1 %.
   * - R3
     - With C_c of 8 pF the GBW reaches 42 MHz at tt and the phase margin falls to 42 to 53 deg.
     - high
     - C_c is sized from the simulated gm1 of 1.56 mS at tt, 10.8 pF in two cmim units of 60 um by 60 um, with R_z set for that C_c.
     - phase_margin at every corner and both vcm ends.
     - Met, 58.4 deg at worst on the extracted core (58.3 deg in phase 2), and the same in ``signoff run signoff/furrow_core.toml``. The worst corner is ff_cold, where GBW is highest, and not ff_hot. C_c is now two units of 62 um, 11.6 pF at tt, to pay for the cascodes and the wider mirror (P1).
   * - R4
     - A long M6 makes C1 about 7 pF, so p3 drops to twice GBW.
     - high
     - M6's L is 1.25 um, apart from the mirror's, and its gate capacitance is 1.6 pF at tt.
     - phase_margin, with unity_loop's ugf_mhz beside it.
     - Met as R3.
   * - R5
     - Sized at ss_cold, M6 and M7 are in triode at both swing ends at ff_hot, with 1.84 times the tt current.
     - medium
     - ff_hot is the corner for headroom. M5, M6 and M7 run near 0.15 to 0.20 V of vdsat at tt.
     - function at ff_hot, open_loop_gain at ff_hot and vcm = 0.8 V, and the supply current at every corner.
     - Met, function 0.21 % at worst (ss_hot) and 0.15 % at ff_hot. The bias current at ff_hot is 1.4 times tt, not 1.84. The supply current from ``make supply_corners`` is 1.05 mA at ss_cold and 1.94 mA at ff_hot, with the cascode bias's 25 uA at tt.
   * - R6
     - A start-up figure measured against each current's own final value reads near 0 for a bias that never starts.
     - medium
     - The startup deck compares each final current with the corner's operating point and prints the whole simulated time when any differs by more than 1 %. It also prints the supply at the start of the ramp, which must be 0 V.
     - startup at every corner, and a planted fault that disables the start-up.
     - startup met, 1.67 us at worst. The planted fault startup_dead wires the start-up injection's gate to vss. On the extracted core it fails the row at every corner. The bias stays dead for the whole 20 us at tt, ss_cold, ss_hot and ff_cold, and leakage starts it only after 12.6 us at ff_hot.
   * - R7
     - A start-up that lets go near zero current leaves the loop to regenerate from leakage, taking 17 to 70 us.
     - medium
     - The start-up senses the loop with a copy of the NMOS diode against a 1 uA pull-up, so it lets go near 1 uA at ss_cold. Its injection when off is 9 pA at ff_hot and 22 fA at ff_cold.
     - startup at every corner, and the ramp-time sweep ``make ramp_sweep``, run once outside CI.
     - startup met. ``make ramp_sweep`` ran ramps of 0.1, 1, 10 and 100 us at the five corners on the extracted core, and the bias started in every case. The currents settle within 1.0 us of the start of a 0.1 us ramp, 0.08 us after the end of a 10 us ramp, and before the end of a 100 us ramp (results/ramp_sweep.txt, continuous mode).
   * - R8
     - A network of 10.0 kohm drawn is 11.2 kohm at wcs and 125 C.
     - low
     - Ten equal rppd units of 0.865 kohm, 8.65 kohm in all.
     - The closed_loop bench prints feedback_kohm at every corner.
     - 7.71 kohm at ff_cold to 9.68 kohm at ss_hot.
   * - R9
     - With only a 1 GH inductor, inn has no AC ground and the low-frequency reading is the closed-loop gain.
     - low
     - 1 F from inn to the vcm source beside the inductor.
     - open_loop_gain.
     - In the open_loop deck.
   * - R10
     - Driving M1 from inp gives positive feedback through the inverting second stage, and every closed-loop bench latches.
     - low
     - inp drives M2 and inn drives M1.
     - function_typical.
     - Met, 0.16 % at tt.
   * - R11
     - The CI count was three times too low.
     - low
     - About 350 runs counted.
     - The time of one whole CI run, in the README.
     - A whole CI run on a clean clone of 23339b1 took 14 min 10 s on 8 cores, with the precision chopper mode and its rows, against the 20 minutes now held for CI (see the README). The rows imply about 410 runs of the extracted core.
   * - R12
     - The stretch row noise_1k is missed, 41.6 nV/rtHz at ss_hot and 42.0 at ss_bcs_hot. A .noise run with each device's contribution gives each mirror device about 24 nV/rtHz at the input at 1 kHz and each pair device about 16.5, so the mirror carries two thirds of the noise power there.
     - low
     - The breakdown is a make target. Three attempts at the mirror's size are recorded in doc/failures.rst. Each met noise_1k only by giving up margin on a binding row, so none was taken while the sizes were settled. The third attempt's mirror, 120 um by 4.5 um, was taken when the first stage was redrawn for the chopper mode, and its phase margin was paid for with second-stage current.
     - noise_1k at every corner, ``make noise_breakdown`` at ss_hot, and ``make crossings``.
     - Met, 36.5 nV/rtHz at ss_hot on the extracted core, with the crossed corners in results/crossings.txt.
   * - R13
     - The thinnest margins, the phase margin at ff_cold and the bandwidth at ss_hot, trade against each other through C_c and R_z, and the drawn core adds capacitance on n1, out and the mirror node. The first drawn core read 57.6 deg at ff_cold against 60.3 on the schematic.
     - medium
     - C_c, R_z and M6 sit together between the stages with short n1 and out spines. The pair's two gate straps, which ran 0.4 um apart, were set 2.5 um apart, and the second stage was raised from 800 to 900 uA (36 bias units), which costs 0.10 mA at tt. With the choppers and the longer mirror it went to 1000 uA (40 bias units).
     - phase_margin in signoff/furrow_core.toml and every row of signoff/furrow_amp.toml on the extracted core, and ``make crossings`` on the extracted core.
     - Met, 58.4 deg at ff_cold and 1.63 MHz at ss_hot on the extracted core, with the crossed corners in results/crossings.txt.
   * - R14
     - The systematic offset is -0.64 mV at ff_hot, over the plan's 0.5 mV budget, because Vgs3 sits above Vgs6 there.
     - low
     - The mirror was widened from 96 um to 120 um, which lowers Vgs3. Its lower pole cost 0.8 deg at ff_cold, which the second stage's extra current of R13 pays back.
     - The offset bench with mismatch off (``signoff sim signoff/furrow_amp.toml offset --samples 0``) at the five corners.
     - Met, under 1 uV in size at every corner on the extracted core with the cascodes (-0.16 to -0.39 mV before them).
   * - C1
     - The systematic offset is not chopped. g sits at Vgs3 and n1 at Vgs6, and the side whose drain is on n1 is always the side that the input drives, so the drain-voltage error keeps its sign in both phases. The charge that the drain nodes carry between g and n1 at each edge adds to it with the same sign.
     - high
     - The chopper-mode offset row bounds the spread over mismatch samples and prints the mean beside it. The datasheet says that chopping removes the random offset and the flicker noise, and not this mean.
     - chop_offset_sigma and chop_offset_mean (10 samples at tt, ss_hot and ff_cold), and the continuous offset bench with mismatch off.
     - Met, 1.25 uV sigma at worst (ff_cold). Before the precision work the mean was -121 to -350 uV. With the cascodes and the balanced input chopper it is bounded by chop_offset_mean and reads 9.8, 15.5 and 0.3 uV at tt, ss_hot and ff_cold (P1 to P4).
   * - C2
     - Make-before-break phases would join g to n1 at every edge and put 30 to 100 fC of one sign on the Miller node.
     - high
     - M1's drain is wired to M3's and M2's to M4's, and one output chopper swaps the two drain nodes between g and n1. Both choppers take one break-before-make pair from furrow_clockgen.
     - The clockgen bench's gap at every corner, chop_function and chop_offset_sigma, and the phase margin in each static phase (phase_margin and chop_phase_margin).
     - Met. The gap is 3.2 ns (ff_cold) to 6.0 ns (ss_hot), both edges and the mode changes, now held by clock_gap between 2 and 10 ns. chop_function is 0.54 % at worst (ss_hot). The phase margin at ff_cold is 58.4 deg in phase 1 and 58.3 deg in phase 2.
   * - C3
     - The chopper-mode noise sum read with k = 1, 3, 5 and abs(f - k f_chop) alone weighs the chopped devices' white noise by one half, 19 % optimistic.
     - medium
     - The sum runs over odd k to 101, with S_in at abs(f - k f_chop) and at f + k f_chop, plus the white remainder beyond the last k. It is applied to each static phase and the two powers are averaged.
     - tests/test_chop_noise.py: a white input comes back exactly, a 1/f input matches a direct sum to k = 200001, a factor of 2 or a sign error in either term fails, and damaged inputs fail. chop_noise_1k and chop_noise_10 at every corner.
     - Met, 8.79 nV/rtHz at 1 kHz and at 10 Hz at ss_hot with the output at ref, estimates from .noise. The devices inside the choppers are now found by walking from left and right through the channels that touch them, so the cascodes and the drains under them count as inside.
   * - C4
     - CH1's budget disagreed with itself. 100 ohm a switch at 398 K is 2.10 nV/rtHz for the two, over the 2 nV budget.
     - low
     - At most 90 ohm a switch at ss_hot and vcm = 1.2 V, counting the kit's series resistance. CH1 is 54 um by 0.45 um.
     - ch1_resistance at ss_hot and vcm = 1.2 V, the switch bench's noise_ratio against 4kT/R_on, and noise_100k at every corner.
     - Met, 85.1 ohm, so the two switches add 1.95 nV/rtHz at the input. noise_ratio is 1.005 to 1.008, so .noise reads the switch's thermal noise correctly. noise_100k is 9.25 nV/rtHz at ss_hot. The balanced input chopper keeps the same four switches.
   * - R15
     - The mirror row had no dummies at its ends, and its ABAB order put the two sides' centroids one unit apart.
     - low
     - The mirror is drawn as 4 units a side in the order ABBAABBA, with a shorted dummy at each end, now of 55 um by 4.5 um, and its cascodes above it as 2 units a side, ABBA, with end dummies.
     - lvs and drc in signoff/furrow_core.toml, and offset_sigma on the extracted core, which draws each unit's own mismatch.
     - Met. LVS matches and DRC is clean. offset_sigma is 0.29 mV at worst (ss_hot).
   * - P1
     - Cascode poles at ten times the unity-gain frequency cost about 8.6 deg at ff_cold, taking the margin to about 50 deg against the locked 55, in both modes.
     - high
     - A phase budget of 2 deg for the two cascode poles, paid by a larger C_c within the bandwidth's margin. The cascodes are 80 um by 0.45 um at both sides. On the schematic they cost 1.9 deg at ff_cold (1.6 at the pair side, 0.24 at the mirror side), and the mirror widened for P3 cost more, so C_c went from two units of 60 um to two of 62 um. The pair's cascode stayed.
     - phase_margin and chop_phase_margin at ff_cold, both vcm, on the extracted core, and bandwidth at ss_hot.
     - Met. 58.4 deg in phase 1 and 58.3 deg in phase 2 at ff_cold, against the 56 deg held and 57.9 before the cascodes. Bandwidth is 1.63 MHz at ss_hot and model_bandwidth 1.60 MHz.
   * - P2
     - With the PMOS cascodes' bulk on vdd, vcp would have to sit under 0.1 V and the pair would be in triode at ss_hot and vcm = 0.8 V.
     - high
     - M1C and M2C share the pair's n-well with their bulk on the tail. vcp comes from a tap on an rppd string to vss in the cascode bias, 0.19 V at ss_cold to 0.30 V at ff_hot, under the plan's 0.3 to 0.4 V.
     - open_loop_gain at vcm 0.8 V and ff_hot, function at ff_hot.
     - Met. 106.4 dB at ff_hot and vcm = 0.8 V, and function 0.15 % at ff_hot. On the schematic every cascode, the pair and the mirror keep at least 0.10 V over their vdsat at the five corners and both vcm.
   * - P3
     - CH2 moves the cascodes' drains by V(g) - V(n1) at each edge, about 22 uV at ss_hot, which with the drain term takes the mean over 20 uV.
     - high
     - M3 and M4 widened from 120 um to 220 um at 4.5 um, so that Vgs3 sits on Vgs6.
     - chop_offset_mean at tt, ss_hot and ff_cold, g_to_n1 at every corner, and ``make chop_precision`` at 200 kHz and 1 MHz.
     - Met. g sits -1.8 to +7.6 mV from n1 over the corners and both vcm. chop_offset_mean reads 9.8, 15.5 and 0.3 uV at tt, ss_hot and ff_cold. The mean with mismatch off grows with the clock, 3.7, 9.9 and 20.2 uV at tt at 200 kHz, 500 kHz and 1 MHz and 31.3 uV at ss_hot at 1 MHz (results/chop_precision.txt), so a charge term that scales with f_chop is what is left.
   * - P4
     - The pumped input current flows through the source and the 0.8 kohm at fb, about 1.9 uV a nA, so 5 nA would take the mean over 20 uV.
     - medium
     - CH1 became furrow_input_chopper, with a dummy on each side of every switch. Two inverters inside the block drive the switches and one drives the dummies, so that each dummy turns on as its switch turns off. The dummy inverter is 8.9 um, set on the extracted core.
     - chop_input_current at every corner, ``make chop_precision`` at 200 kHz and 1 MHz and with 10 pF on inp, and the planted fault dummies_on_own_phase.
     - Met at 1 kohm, within 2.5 nA at every corner, against 12 to 43 nA before. Its sign is not resolved (datasheet, DC precision). It is not held for every source: with 10 pF on inp it reads -9.6 to +1.3 nA over the corners, so the balance still follows the source's impedance (doc/failures.rst). The planted fault dummies_on_own_phase, drawn in the schematic and the layout, takes the current to -33 to -92 nA, and the row catches it at every corner.
   * - P5
     - The supply's 0.14 mA was spent twice, once on two cascode bias branches and once on more second-stage current.
     - medium
     - One branch of 25 uA at tt makes both vcn and vcp, and the second stage keeps its current.
     - supply_current and chop_supply_current at tt.
     - Met, 1.381 mA in continuous mode and 1.384 mA in chopper mode at tt.
   * - D1
     - The cmim's lower plate is Metal5 and its upper plate is reached on TopMetal1. With Metal5 and the top metals left free over the macro, a chip's supply stripe there would land on C_c's plates, and the LEF would hide the short.
     - high
     - Metal1 to Metal5 and TopMetal1 become OBS over the whole macro, pins aside. vdd and vss are TopMetal1 straps clear of every cmim, for the chip's TopMetal2 grid, and TopMetal2 carries an OBS over C_c and the input pair.
     - signoff's LEF check on signoff/furrow_macro.toml, DRC of the macro, the datasheet's integration section, and scripts/macro_lef.py in CI, which compares every PIN and OBS of the built LEF with the GDS.
     - Met. The LEF from Magic's lef write has OBS over the whole macro on Metal1 to Metal5 and TopMetal1 but for the six Metal3 pins and the vdd and vss straps, and on TopMetal2 only over the input pair and C_c, 18,927 um2 in all. The straps keep at least 1.83 um from every cmim. signoff's LEF check alone passed a LEF that had lost a strap's PIN to OBS, so our own check holds the pins and the keep-out as drawn (doc/failures.rst, Magic's LEF abstract).
   * - D2
     - Once a block is drawn it loses its wire loads, but a configuration that listed the other blocks as bare schematics would judge each block against a load that no other run simulates.
     - low
     - Every configuration lists every drawn leaf that its benches use with its layout key, so that each drawn block comes in extracted everywhere, and each row of a block's own configuration names its cell.
     - The notes of ``signoff run`` on each configuration, which name every cell still simulated from its schematic.
     - Met. signoff/furrow_amp.toml and signoff/furrow_bias.toml list all four leaves, signoff/furrow_core.toml the bias, the clock generator and the core that its deck holds, and signoff/furrow_clockgen.toml and signoff/furrow_feedback.toml their own block, which is all that their decks hold besides the choppers inside the core's schematic. Now that the macro is drawn, furrow_amp's schematic has lost its four estimated wire loads between the blocks, and signoff/furrow_macro.toml lists furrow_amp alone, so that its bench simulates the macro extracted whole, the wiring between the blocks included. The clock generator's own bench keeps its 100 fF on each phase, which covers the 62 and 70 fF that the macro adds (results/macro_wiring.txt).
