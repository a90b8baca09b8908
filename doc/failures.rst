Design failures
===============

Each failure met while the amplifier was brought up, with its cause and the fix. Figures are from ``signoff sim`` and ``signoff run``, on the schematic until the core was drawn and on the extracted core after, as each section says.

Phase margin of 42 deg in unity gain
------------------------------------

The first cut had a 6 um by 72 um mirror, C_c of 10 pF and R_z of 0.28 kohm. The open-loop bench read 57 deg, but the unity_loop bench read 42 deg at tt. Two things were missing from the hand estimate. In unity gain the output drives the pair's gate, which adds about 3 pF to the 10 pF load, and the open-loop bench hides this because its inn is held at AC ground. The mirror pole was near 35 MHz, only 1.7 times GBW. We cut the mirror to 4 um and raised R_z, which moves the zero into the left half plane near GBW.

Swing error of 1.06 % at ff_hot
-------------------------------

The function row failed at ff_hot because of a systematic offset of -1.8 mV, which the gain of ten turns into 18 mV at the output. At ff_hot Vgs3 was 1.15 V and Vgs6 0.71 V, and the first stage's gain there was only about 48 dB. We widened the mirror to 96 um, which lowers Vgs3 by 0.15 V, and lengthened M6 to 1.25 um, which raises Vgs6 and doubles ro6. The offset at ff_hot is now -0.64 mV and the swing error 0.48 %.

Bandwidth of 1.52 MHz at ss_hot
-------------------------------

With C_c of 12 pF the closed-loop bandwidth was 1.52 MHz at ss_hot, just over the limit, while the phase margin at ff_cold was only 59 deg. GBW spreads by 1.6 times over the corners, because R_bias and C_c are both at wcs at ss_hot and both at bcs at ff_cold. Cutting C_c alone traded one row for the other. We raised the second stage's current from 600 to 800 uA, which raises gm6 and p2, then took C_c to 10.8 pF and R_z to 0.67 kohm. The bandwidth is now 1.71 MHz at ss_hot and the phase margin 60.3 deg at ff_cold.

Gain error of 1 % with mismatch
-------------------------------

The stretch row gain_error_mismatch read -0.82 to 0.98 % with rppd units of 2 um by 6.6 um. The gain is set by the ratio of R_f to the single R_g unit, and such a small unit mismatches by about 0.4 %. We made the units 10 um by 33 um, which gives -0.25 to 0.15 % over 150 samples. The wider unit has less head resistance per square, so its total rose to 9.97 kohm at ss_hot. We then trimmed the unit to 3.3 squares, so the network is 9.68 kohm there.

Start-up bench that could not fail
----------------------------------

The startup deck took its reference operating point from a supply written as ``dc {vdd} pwl(...)``. ngspice then started the transient from the DC value, so the bias was already running at t = 0 and any start-up passed. We clear the DC value with ``alter`` after the operating point, and the deck prints ``supply_at_start``, which must be 0 V. The operating point itself finds the running state even with the start-up disabled, so only the transient can show a dead bias.

Power-up overshoot in the bias
------------------------------

The first start-up device, 1 um by 1 um, pulled vbp so far down during the ramp that the second stage's current source peaked at 2.5 mA, four times its final value, at ss_cold and ff_cold. We lengthened it to 4 um, which halves the peaks and keeps the settle time at 1.3 to 1.6 us.

Noise at 1 kHz over the stretch limit
-------------------------------------

The first cut read 41.6 nV/rtHz at 1 kHz and ss_hot, and 42.0 at the crossed corner ss_bcs_hot, against the stretch row's 40. ``make noise_breakdown`` shows why. At 1 kHz each mirror device gives 24 nV/rtHz at the input and each pair device 16.5, so the mirror carries two thirds of the noise power there and a third at 100 kHz. The mirror's flicker noise at the input falls as 1/L3, but a longer mirror lowers its pole and costs phase margin at ff_cold, and a narrower one raises Vgs3 and with it the systematic offset. We made three attempts, each judged by ``signoff run signoff/furrow_amp.toml`` on a copy of the project with the attempt's sizes. An attempt counted only if it met noise_1k at every corner and crossing without giving up margin on any binding row.

1. Mirror at 96 um by 6 um, on the first cut's schematic. noise_1k fell to 33.7 nV/rtHz at ss_hot and 34.3 at ss_bcs_hot, but the phase margin fell from 60.3 to 56.0 deg at ff_cold. Rejected.
2. Mirror at 48 um by 5 um, which keeps the mirror pole, on the first cut's schematic. noise_1k was 38.3 at ss_hot and 38.8 at ss_bcs_hot, and the phase margin held at 60.7 deg. But Vgs3 rose so far above Vgs6 that M4 neared triode at ff_hot. The open-loop gain fell from 87.3 to 82.6 dB, the systematic offset grew to -1.64 mV and the function error to 0.96 %. Rejected.
3. Mirror at 120 um by 4.5 um on the settled sizes, with the core extracted. noise_1k was 38.2 at ss_hot and 38.7 at ss_bcs_hot, and the bandwidth rose to 1.72 MHz. The phase margin fell from 58.6 to 57.5 deg at ff_cold. Rejected.

The stretch row stayed missed at 40.8 nV/rtHz at ss_hot on the extracted core while the sizes were settled. When the first stage was redrawn for the chopper mode we took the third attempt's mirror, 120 um by 4.5 um, and paid for its phase margin with second-stage current (see the next section but one). noise_1k is now met, 38.3 nV/rtHz at ss_hot on the extracted core.

Phase margin lost to the drawn core's wiring
--------------------------------------------

The first drawn core read 57.6 deg at ff_cold against 60.3 on the schematic with estimated wire loads, while the bandwidth at ss_hot held at 1.72 MHz. We removed the extracted capacitors net by net from the unity_loop deck at ff_cold. The largest losses came from the mirror node (about 250 fF), the two inputs (about 440 fF each, of which 104 fF lay between them) and n1 (about 270 fF). The coupling between the inputs came from the pair's two gate straps, which ran 0.4 um apart along every row. The kit's Magic rules also count poly capacitance to the substrate or well over every gate (about 0.09 fF/um2), so the pair's gates add about 140 fF from each input to the tail and M6's gates about 50 fF on n1 on top of the devices' own gate capacitance. We set the gate straps 2.5 um apart, which gave back 0.2 deg, and raised the second stage from 32 to 36 bias units (800 to 900 uA). The extracted core now reads 58.6 deg at ff_cold and 1.72 MHz at ss_hot, for 0.10 mA more supply current at tt (1.25 mA).

Systematic offset over its budget
---------------------------------

The first cut's systematic offset was -0.64 mV at ff_hot, over the 0.5 mV budget of the plan, because Vgs3 sat above Vgs6 there. We widened the mirror from 96 um to 120 um, which lowers Vgs3. The offset with mismatch off is now -0.17 to -0.40 mV over the five corners on the extracted core (``signoff sim signoff/furrow_amp.toml offset --samples 0``). The wider mirror has a lower pole and cost 0.8 deg at ff_cold, which the second stage's extra current above pays back.

Phase margin with the choppers and the longer mirror
----------------------------------------------------

The first core drawn with the choppers, the 4.5 um mirror and the first-cut switch sizes (CH1 64 um and CH2 20 um) read 56.8 to 56.9 deg at ff_cold in both static phases, from a hand run of the unity-gain loop on its extraction. That is under the 57 deg we hold at ff_cold, against 58.6 deg before. The longer mirror lowers its pole, and CH2 adds about 70 fF to each of g and n1. A sweep of CH2's width at ff_cold moved the margin by under 0.6 deg between 10 and 60 um, so the switches were not where to win it back. We raised the second stage from 36 to 40 bias units (900 to 1000 uA), which raises gm6 and the second pole, and settled the switches at 54 um (CH1) and 18 um (CH2). The extracted core then read 57.9 deg at ff_cold in both phases. The supply current at tt rose by about 0.1 mA.

Clock generator delay that left the rails
-----------------------------------------

The first clock generator set its gap with long, weak devices (0.5 um by 8 um and 0.5 um by 2 um). At ss_cold the transient stopped with "timestep too small". The cause was real and not numerical. Channel charge from the long devices pushed the sense nodes to 3.6 V on a 3.0 V supply and to -0.57 V. Switching ngspice to the trapezoidal method made it run, but that would only have hidden the fault. We replaced the delay by an rppd resistor into a 150 fF cmim, with a sense NMOS four times the width of its PMOS so that the delay starts only once the phase is under 1.0 V. Every inner node now stays within 0.17 V of the rails, and the gap spreads by 1.9 times over the corners instead of about 3 times.

Operating point lost with the choppers in the loop
--------------------------------------------------

With the clock generator and the switches in place, ngspice's operating-point search failed at some corners and mismatch samples (open_loop at ff_cold and vcm = 1.2 V, four of 150 offset samples, the startup deck's reference point at ff_cold, and the model bench's block decks). It went through gmin and source stepping to a transient operating point, which in the startup deck landed in a wrong state, so that a bias that had started looked dead. The search starts with every node at zero, where both phases are low, every switch is open and the first stage's gates and drains float. We start it in phase 1 with a nodeset on p1 and p2 inside furrow_clockgen. The phases still follow chop and clk, so the nodeset sets no state. The unity_loop deck also sets the output and inn to vcm, since its search stalled at ff_cold without that.

Start-up figure with the clock running
--------------------------------------

The startup deck with the clock running read 19 us, nearly the whole run. Each clock edge kicks the stage currents by more than 1 % for a few nanoseconds, so the last excursion was always the last edge. In chopper mode the deck now judges the currents averaged over one clock period, each average placed at the centre of its window, and reads 2.0 us at tt. Continuous mode keeps the currents as they are.

Chopper-mode transients too slow for CI
---------------------------------------

The first chopper-mode function bench ran the swing bench's 100 us triangle with the clock running, and took 7 min at tt on the extracted core. Each clock edge costs about 150 time points, and the 700 devices of the extracted core make every point dear. The bench now runs each half of the sweep as a run of its own and ramps the ideal output over 20 us after a clock period of rest at the half's start, so that the two halves' rests hold both ends of the swing. The faster ramp makes the lag behind the input larger, so the bench is stricter than the continuous one, not looser. We also tried reltol = 1e-3, which saved about a third of the time at tt, but at ff_cold the run stopped with "timestep too small" at inp, where CH1's charge lands at each edge. At 2e-4 it ran and saved only 14 %, so the bench keeps the configuration's 1e-4. Even there the ff_cold run of the shorter sweep stopped at the same node 18 us in. A gmin of 1e-11, ten times ngspice's default, let it run at every corner, and it adds at most 10 pA a volt to any node.

A chopper fault that phase 2 does not show
------------------------------------------

The first chopper fault that we planted kept M3 wired as a diode, as in the continuous stage (tests/faults/mirror_diode_kept.patch). Phase 1 still works, since CH2 then joins M3's drain to g. We expected chop_phase_margin to catch it in phase 2, where M3's diode loads n1. It does not: the first stage's gain falls to about 3, but the loop still crosses unity near 10 MHz with 80 deg of margin at ff_cold. The chop_noise bench refuses that phase's operating point, whose output rails at 0.28 V, and a bench that stops is no catch. The fault stays in as a listed miss in signoff/pending. The planted fault that the chopper mode catches is the mirror left outside the choppers (tests/faults/mirror_outside_chopper.patch), which chop_noise_1k finds at every corner.

CI at its time limit
--------------------

With the chopper mode in place, a clean CI run took 15 min 0 s on 8 cores (db92711), against the 15 minutes that we hold CI to. The spec check keeps all eight cores busy for about twelve minutes. The transients with the clock running (chop_offset and chop_swing) take 44 % of its CPU time, and the 305 mismatch samples of offset_sigma and gain_error_mismatch take another 31 %. After the spec check, the planted C_c fault reran the model bench at the five corners on two cores and took about 150 s, while the other faults were done in under 90 s.

Two changes brought it down without touching a bench's figures. ngspice's operating-point search first tries a plain Newton solve, which fails at most corners once the extracted core and the clock generator are in the circuit, and only then steps gmin. The configurations now skip the first attempt (the option noopiter). That gives the same operating points and took 11 % less CPU time on the AC and DC benches, against the mean of two runs without it. The model bench now runs its block decks and the transistors' gain-10 benches side by side, three ngspice runs at a time, so its five corners on two jobs take 72 s instead of 159 s, with the same figures.

Two other cuts were tried and left out. On the offset bench, nodesets on the input, the bias and the clock generator's inner nodes let the plain Newton solve succeed at some corners and made it fail at others, so they saved little. One clock period of settling in chop_offset in place of two would have cut that bench by a third, but at tt the average over the second period was 0.8 uV off the later ones, against 0.1 uV for the third, so the bench keeps its two periods.

Two more cuts followed, each giving the same figures: the swing bench's triangle now runs with a 100 ns step limit in place of 20 ns, and closed_loop starts its operating-point search at its sweep's first point. Clean runs took 15 min 26 s with noopiter alone, 15 min 47 s with the model bench's change as well, and 15 min 17 s with all four at 2b5e260. A run of the same code at 5b55ec9 took 16 min 38 s with the same figures, so the same work varies by up to about 10 % from run to run on this machine. CI therefore still stands over its limit. What would cut it for good is the count of devices that ngspice evaluates. Magic extracts every finger as a device of its own, 764 in the core against 17 devices when the parallel fingers are joined, and one run of chop_offset on a netlist joined that way took 3.7 s against 42 s. That changes the netlist that the core is signed off on, and how its mismatch is drawn, so it is left for a review of its own. With the precision chopper mode the limit became 20 minutes. The clean runs at a304fd2 and 23339b1 took 15 min 22 s and 14 min 10 s.

Drawn core without the cascodes
-------------------------------

When stage 1 took its cascodes in the schematic, the drawn core still had the pair's and the mirror's drains on left and right and no vcn or vcp, so ``signoff extract signoff/furrow_core.toml furrow_core`` failed at once on the two ports with no label. We drew M1C and M2C in the pair's n-well below the pair, M3C and M4C in a row above the mirror, and gave pair_left, pair_right, mirror_left, mirror_right, vcp and vcn spines of their own to the right of stage 1. LVS then matched and DRC found no error.

Phase margin of the first core with cascodes
--------------------------------------------

The first core drawn with the cascodes read 55.7 to 55.8 deg at ff_cold in both phases and both vcm (``signoff sim signoff/furrow_amp.toml unity_loop --corner ff_cold``, extracted core), under the 56 deg we hold there, against 58.5 to 58.6 deg on the schematic. We removed the extracted capacitors net by net from one run of that deck. The pair's drains cost the most, 1.0 deg, with 146 fF of wiring each. Of that, 65 fF went to the tail, we think mostly from Metal2 straps that ran the whole width of each pair row and of the cascode row over the tail's well, 38 fF to the pair's own gate, which runs beside every drain strip, and 22 fF to the other drain, whose strap ran beside it in every row. We made each strap end at the farthest unit that it serves, set each row's source strap between its two drain straps, narrowed the straps from 0.6 to 0.4 um and set the two drains' spines apart. The pair's drains now carry 121 fF of wiring each, and the extracted core read 56.06 to 56.23 deg at ff_cold. The pair's gates then held 48 fF between them, much of it where each gate strap crossed the other gate's Metal1, which filled the whole unit width below every unit. We cut that Metal1 to a bar over the gate contacts and a 2 um stem down to the unit's own strap, and narrowed the gate straps to 0.4 um too. The gates now hold 27 fF between them, and the extracted core reads 56.27 to 56.44 deg at ff_cold. Moving the cascode row to the right end of the pair only traded the pair's drain wiring for left and right and gained nothing, so the row stays at the left.

Latch-up rule on a cascode of long fingers
------------------------------------------

We built the core on a copy with the pair's cascode at 80 um in four fingers of 20 um, one of the sizes that the cascodes may take. DRC failed on LU.a, because the bottom of each finger lay 21 um from the row's only tie, above it, where the rule allows 20 um. A row whose fingers are longer than 18 um now takes a second tie below its gate straps, and the script refuses fingers over 36 um. That copy, with the mirror at 240 um in fingers of 30 um as well, then passed DRC and LVS. The core as drawn has no finger over 15 um and is unchanged.

Input current pumped through the pair's gates
---------------------------------------------

In chopper mode the amplifier took -45.6 nA into inp at tt (current out of the pin) with the bare 1 kohm source and +144 nA with 10 pF on inp, from the chop_input_current bench on the schematic at 500 kHz with mismatch off (-26.5 to -68.5 nA over the corners). Sense sources on each switch showed the cause. At each turn-off a switch releases its channel charge to its input and to the pair's gate, and what lands on a gate goes to the other input at the next phase, so only the split at turn-off counts, and it follows the impedance on each side. The gates are no 5 pF islands for this. Both switches of a phase release onto the two gates at once, the tail follows the gates, and they drop together by about 0.4 V in the gap.

Dummies driven by the opposite phase made it worse (-60 and -72 nA with 1 kohm, +219 and +278 nA with 10 pF, dummies on the input side and on both sides), since p2 turns them on a whole gap after the switch has let go. Dummies driven by one inverter of their own phase helped little (-30 to -39 nA), since that inverter lags the switch's turn-off by about 0.25 ns. What worked was to drive the switches through two inverters inside the block and the dummies through one, so that the dummies turn on as the switches turn off. The balance is steep in that timing. With the dummies' inverter at 8, 8.5 and 9 um the 1 kohm current reads -4.2 to +0.3, -2.1 to +1.6 and +0.1 to +3.0 nA over the corners, and we kept 8.5 um. Other sources are not held as well: with 10 pF on inp it reads -0.2 to -11.5 nA over the corners, with 100 ohm -14.0 nA and with 10 kohm +3.0 nA at tt. Hand-tuning the dummies' sizes did not bring those down together, so the split still follows the source, and a matched edge pair that holds both nodes still is open work.

Operating points with the balanced input chopper
------------------------------------------------

With the balanced input chopper in the stage, ngspice's operating-point search failed on the schematic in cases that ran before: unity_loop at ff_cold in phase 2 (both vcm), open_loop at tt and ff_cold at vcm = 0.8 V, and offset at ff_cold, each with "Transient op failed, timestep too small". On the same code without the new chopper, open_loop at ff_cold and vcm = 1.2 V and chop_startup at ff_cold already failed the same way. Replacing the input-side dummies by capacitors made the unity_loop case converge, but nodesets on the chopper's inner nodes and gates, nodesets on inp, other finger counts of the dummies, and gminsteps = 30 each moved the failures to other cases instead of removing them. We have not found the cause. On the extracted core every operating point of the rows converges (every bench at its rows' corners, ``signoff sim`` at 91027ae), as in CI, so the schematic's failures stay open as a note here and gate nothing.

Mirror drains at the edge of triode with the first cascode bias
----------------------------------------------------------------

The first cascode bias hung one NMOS diode at M3c's current density over a 14 kohm rppd, so vcp at 0.35 V set both the pair's cascode gate and, through M3c, the mirror's drains. On the schematic at 11c2f1b M3's drain sat 20 to 50 mV over its vdsat at tt, and the pair's drains sat so high that its cascode left M1 with 0.17 V at vcm = 0.8 V. The pair's cascode wants its gate near 0.23 V and the mirror's drains want about 0.13 V more. We now take vcp from a tap lower on the same resistor string, with the diode's source on the upper end, so that one 25 uA branch gives both.

Mirror cascode in triode at ff_hot
----------------------------------

A first fix kept vcp on the resistor's top and gave vcn its extra 0.13 V from a small diode (2 um by 0.9 um) seven times denser than M3c. The difference of the two Vgs grows with the bias current and with temperature, so the mirror's drains rose from 0.36 V at ss_cold to 0.62 V at ff_hot, where M3c had 0.16 V against a vdsat of 0.25 V. The tapped string with the diode at M3c's own density holds the mirror's drains at 0.30 to 0.46 V over the corners, and every cascode, the pair and the mirror keep at least 0.10 V over vdsat at both vcm (open_loop circuit, schematic at 0b6981c, with the phases held by ideal sources).

Phase margin after widening the mirror
--------------------------------------

Widening M3 and M4 from 120 um to 220 um at 4.5 um puts g within 8 mV of n1 at every corner, but took the phase margin at ff_cold to 56.3 deg against the 58.8 that the extracted core needs, since the mirror's gates then carry 4.9 pF. The cascodes cost 1.8 deg of it. A shorter mirror at the same W/L got the margin back (60.3 deg at 170 um by 3.5 um, 62.8 at 150 um by 3 um), but noise_1k rose to 43.0 and 47.8 nV/rtHz at ss_hot against the stretch row's 40, and noise_100k to 9.84 and 10.07. We kept 220 um by 4.5 um and raised C_c by 7 %, from two units of 60 um to two of 62 um. That gives 59.1 deg at ff_cold and a bandwidth of 1.62 MHz at ss_hot, on the schematic at 0b6981c.

Operating point lost on the schematic with the cascodes
-------------------------------------------------------

With the cascodes in, the schematic's operating-point search fails at some corners and falls back to a transient operating point, which is wrong in the open-loop deck (its 1 GH inductor does not settle) and dead in the startup deck's reference point. On the schematic at 0b6981c open_loop lost ss_cold and ff_cold at both vcm and tt at 0.8 V in one run and other corners in another, unity_loop lost three of twenty runs, and startup's reference point falls back at ss_cold in both modes and at ff_cold in continuous mode, which then reads 20 us. Nodesets on stage 1's nodes, on vcn and vcp and on the clock generator's inner nodes, rshunt, more gmin or source steps and leaving out noopiter each moved the failures from corner to corner without removing them. With p1 and p2 held by ideal sources, and the clock generator still in the circuit but not driving the switches, all twenty operating points of the open-loop circuit (five corners, two vcm, two phases) converge. The search fails through the clock generator's drive of the switch gates, then. While the clock generator's logic collapses under gmin stepping, the switches are off and the pair's gates, g and n1 float, and rshunt at 1e12 ohm makes the search converge more often (25 to 27 of 30 cases) without making it sure. On the extracted core every operating point of the rows converges, so this stays a note on the schematic only. The schematic at fdb3691, before the cascodes, already lost open_loop at ss_cold.

Start-up ramp from a nodeset made for the running circuit
----------------------------------------------------------

The startup deck's nodeset on vbp, made for the reference operating point, also held at the ramp's operating point at 0 V, which failed its steps and fell back to a transient one at every corner. Starting the ramp with uic instead stopped at its initial time point at every corner, and the run went through only with stage 2's M6 and M7 removed, so we left uic out. The deck now steers the reference point with 100 Mohm from vbp to vdd - 0.8 V and opens it to 1e15 ohm before the ramp. The ramp's operating point then converges by gmin stepping at tt, ss_hot and ff_hot in both modes and at ff_cold with the clock running, and the figures there are the same as before. The planted fault startup_dead, applied to a copy, still fails the startup row on the schematic: 7.2 to 20 us at tt, ss_hot and ff_hot in both modes and at ff_cold in continuous mode. At ff_cold with the clock running that run stopped with "timestep too small" at inp, and ss_cold was not run. At ff_cold in continuous mode the steered reference point now falls back as at ss_cold (the section above), where the nodeset had held it.

Drawn core behind the balanced input chopper
--------------------------------------------

When the mirror grew to 220 um in 16 fingers, its cascodes to 80 um, the C_c units to 62 um and the input chopper became the block furrow_input_chopper, ``signoff extract signoff/furrow_core.toml furrow_core`` failed on the device counts (13 NMOS in the layout against 27 in the schematic) and on the ports that lacked the chopper's dummies and inverters. We drew the new sizes and the block. The input-side dummies lie in a row above CH1 and the gate-side dummies in a row below it, each in the column of the switch that it serves. The six inverters stand in columns right of the choppers, NMOS below and PMOS in an n-well tied to vdd1, and reach the choppers by spines beside them and Metal4 rails. The dummies and the one-finger inverter devices take odd finger counts, which the script now allows for those units alone. LVS then matched, and DRC found one error, below.

Notch between the 62 um C_c units
---------------------------------

DRC failed on TM1.b at the joint of the two C_c units. The kit's PCell sets the top plate in from the bottom plate by its via grid, 0.39 um at 60 um but 0.13 um at 62 um, so the two top plates of the abutted units stood 1.46 um apart, and the TopMetal1 join, 10 um in from each side, left two notches of that width against the rule's 1.64 um. The join now spans the plates' whole width.

Input chopper's gate lines unequal between the phases
-----------------------------------------------------

In the first cut the extracted wiring on switch2 and dummy2 read 26.3 and 36.6 fF against 24.1 and 34.1 fF on switch1 and dummy1. The gate strap that a row lays lowest ran 0.7 um above the tie strap of the row below, and that was phase 2's in every row, while phase 2's rails ran one inverter column further. Each row now stands 2 um clear of the tie below, the two rows of dummies take their gate straps in opposite orders, and the two phases' rails of each kind span the same length. Switch1 and switch2 now read 26.0 and 26.3 fF, dummy1 and dummy2 36.2 and 35.0 fF.

Input current on the extracted core at ff_cold
----------------------------------------------

On the extracted core (at 0932470) chop_input_current reads -1.66, -0.90, -0.35, -2.61 and +0.02 nA at tt, ss_cold, ss_hot, ff_cold and ff_hot, so ff_cold misses the 2.5 nA row, against -0.93, +0.05, +0.10, -1.60 and +1.08 nA on the schematic at the same commit. The wiring of the chopper's gate lines shifts the timing of the dummies' edge against the switches', and the balance is as steep in it as in the dummy inverter's width. With the inverters' columns in other orders, which moved a few fF between the buffer, switch and dummy lines, ff_cold read -2.48, -2.94, -3.42 and -3.73 nA. Less wiring on the buffer line moved it negative in every case, by about 1 nA for 2 to 4 fF. The best of those orders had the two phases' lines unequal by 2.5 fF, so we kept the equal one. The mirror in two rows of six units, which left the chopper's lines as they were and cut the pair's drains from 143 to 122 fF of wiring each, read -2.82 nA at ff_cold (and 58.43 to 58.60 deg of phase margin there, against 58.30 to 58.50 in one row), so the current also follows the wiring on the pair's side, and the mirror stays in one row. The dummy inverter's width had been tuned on the schematic, with no wiring, so we tuned it again on the extracted core. At 8.9 um (and 4.45 um for its NMOS) the current reads -0.64, -0.15, +0.27, -1.32 and +1.00 nA at the five corners (``signoff sim signoff/furrow_amp.toml chop_input_current``, extracted core at 91027ae), inside the row with 1.2 nA to spare at each end. The bench does not resolve the sign of these readings, or of the schematic's in the section on the pumped input current (datasheet, DC precision), so the width holds the row's reading and not a known current.

Timestep too small at a clock edge with the balanced input chopper
------------------------------------------------------------------

With CH1's dummies and inverters drawn, chop_swing stopped at ff_cold in its first half with "timestep too small" at inp, 0.6 ns after a clock edge began (``signoff sim signoff/furrow_amp.toml chop_swing``, extracted core at 91027ae). A gmin of 1e-10 in place of 1e-11 moved the stop to the second half. Gear with a 20 ns step limit and the trapezoidal method each ran both halves through with the same error within 0.001 %, and the trapezoidal method took less time, so chop_swing now uses it. The chopper-mode startup run at the crossed corner ff_wcs_cold stopped the same way (``make crossings``), and the startup deck now uses the trapezoidal method too, with the same settle times at the five corners within 0.02 us.

Planted dummy fault drawn in the schematic only
-----------------------------------------------

The first patch of the planted fault dummies_on_own_phase moved the dummies' gates to switch1 and switch2 in furrow_input_chopper.spice alone. On the schematic it gave -46 to -124 nA of input current, but in the clean CI run at a304fd2 the faults check ran the row on the extracted core, whose drawn dummies still took their own inverters' lines, and no item went from pass to fail. The patch now moves the dummies' gate straps to the switches' lines in layout/furrow_core.py as well. On a copy with the patch applied, ``signoff run signoff/furrow_core.toml --only drc,lvs`` passes, and chop_input_current on the extracted core reads -32.6 to -92.5 nA over the five corners (``signoff sim signoff/furrow_amp.toml chop_input_current``), outside the 2.5 nA row at every corner. The clean CI run at 23339b1 caught it with the same figures.

Feedback network's deck without a supply
----------------------------------------

The first feedback deck held out at 2.6 V and ref at 1.0 V, and ``signoff run signoff/furrow_feedback.toml`` stopped the spec check with an error, because the deck never uses {vdd}, which the corners set. Where a circuit has no supply, signoff wants the row to say so in its reason. The network has no supply, but its row is in the locked limits file, which we do not edit. The deck now sets out 0.7 V under the corner's supply, at 2.3, 2.6 and 2.9 V at ss_hot, tt and ff_cold. The total does not move with the level. With out at 2.0, 2.3, 2.6 and 2.9 V the network as extracted from its layout read 9.6835 kohm at ss_hot each time, 8.6398 at tt and 7.7132 to 7.7133 at ff_cold (``signoff sim signoff/furrow_feedback.toml feedback --corner tt,ss_hot,ff_cold --at vout=...``). A reason in the locked row would let the deck go back to a fixed 2.6 V.

Power-down that waited for the clock
------------------------------------

The first cut of pd in furrow_clockgen made x from a NOR of xb and pd, so that pd forced x low. The phase 2 gate takes xb and not x, though, so with clk and chop high pd pulled x low while xb stayed low, and the two NOR gates held each other in phase 2 until the clock fell. The clockgen bench, with pd rising at 13.5 us while p2 is high, showed it on the schematic at tt (``signoff sim signoff/furrow_amp.toml clockgen`` at 833fcbf). p2 fell only at 14.0 us, with the clock, so p2_pd_max_v read 3.34 V and p1_pd_min_v -0.02 V. The gaps read as before (4.28 ns), since the late swap still went through the break-before-make gates, so only the levels caught it. The NAND also kept switching into the NOR with the clock running, and the block drew 43 nA in power-down. pd now gates the clock at the NAND, through an inverter of its own, before x and xb split. pd rising then swaps to phase 1 within a gap, the levels read 3.3 V and 0.3 uV, and the block draws 0.013 nA in power-down at tt (the same run at 3f82f66, schematic).

Drawn clock generator off the grid
----------------------------------

The first drawn clock generator failed LVS with both delay resistors' right heads open, because their Metal1 to the lines at the block's right end stopped at the lines' edge. With that mended, DRC found the rows' shapes off the 5 nm grid under 13 rules, 1,496 contacts among them. The script spreads the columns to fill the resistors' length, and that spacing was not rounded. It is now taken down to 10 nm, and DRC and LVS pass.

Gap lengthened by the drawn wiring
----------------------------------

The first draft of the layout had each phase's delay inverter at the far side of the block from the NOR that it feeds. Its extraction read a gap of 5.15 ns at tt against 4.28 ns on the schematic, and 3.86 ns at ff_cold and 7.32 ns at ss_hot (``signoff sim signoff/furrow_clockgen.toml clockgen``). With every wiring capacitor taken out of the extracted netlist the same deck read 4.04 ns at tt. Taking out one pair of nets at a time, the lines from the delay inverters to the NOR gates (q1 and q2, 12.8 and 11.6 fF) cost 0.61 ns and the delay nodes (s1 and s2) 0.43 ns. We moved each NOR beside the delay inverter that feeds it, so that the long lines fall to the delay nodes, which carry the 150 fF cmim anyway. That read 4.94 ns at tt. Of the 4.7 fF left on q1, 1.2 fF went to the inverter's own input and 1.0 fF to the NOR's output, where the Miller effect doubles it. Each device's gate line and drain line ran side by side 0.8 um apart across the channel. The gate's line now leaves beside its device, 1.5 um from the drain's, which takes those two to 0.7 and 0.6 fF. The extracted block reads 4.83 ns at tt, 6.76 to 6.78 ns at ss_hot and 3.64 ns at ff_cold, with the two gaps within 0.02 ns of each other at each corner (``signoff run signoff/furrow_clockgen.toml`` at 98691e7).

vcn left floating in power-down
-------------------------------

In the first cut of the power-down circuit (b500124) nothing held vcn once the bias was off. Hand runs of the bias's schematic with the extracted core, through ``signoff sim``, found vcn 39 us after en fell at 0.26 V at tt, 0.44 V at ss_cold and 0.09 V at ff_hot, and still falling at ss_cold. With no current the cascode branch's NMOS diode holds vcn where its subthreshold current equals the cascode source's leakage, and it drains towards that level only through the same subthreshold current. We added a 4 um NMOS on pd from vcn to vss. vcn is now under 50 mV about 2 ns after en begins to fall, and 39 us later it is 4 nV from vss at tt, 1 nV at ss_cold and 1.0 uV at ff_hot on the drawn bias.

Power-down operating point at ss_cold
-------------------------------------

A hand deck that took the power-down figures from an operating point with en low read 1.38 nA in the bias at ss_cold, against 25 pA at tt. At ss_cold that operating point had failed gmin and source stepping and fallen back to a transient one, which had not settled. We take the figures instead from a transient, 39 us after en falls from the running state. There the bias draws 0.06 nA at ss_cold.

First floorplan of the bias too long for the core's corner
----------------------------------------------------------

The first drawn bias, with the pair in four rows of twelve units and two groups of spines joined on Metal4, passed DRC and LVS but was 204 um by 66 um, longer than the largest of the core's empty corners, over its second stage, which the plan gives to the bias, the clock generator and the feedback network. By the core's drawn shapes that corner is about 140 um by 125 um. We redrew the pair in eight rows of seven units, gave every net one spine, and took the straps of the devices beside the array over the spines on Metal4. The bias is now 137.6 um by 93.1 um.

Operating point stalled on the clock generator's delay nodes
------------------------------------------------------------

With the first power-down circuit the schematic's operating point failed at the cold corners, open_loop among them (``signoff sim signoff/furrow_amp.toml open_loop --corner ff_cold --samples 0 --schematic``). Each phase's delay node was held high at DC only by its 29 kohm delay resistor, against the gmin to ground that ngspice's gmin stepping adds. That node stayed near its inverter's threshold until gmin fell to about 1e-5 S, so the phases, and with them the choppers, changed state in the middle of the search, and the amplifier's operating point stalled there. Ideal resistors of 7.2 kohm or less in place of the rppd let every open_loop point converge on the schematic. The delay is now 7.3 kohm of rppd (28 squares of 1 um) on a 600 fF cmim, the same 4.4 ns at tt, with the sense devices four times wider so that they keep their ratio to the resistor and the cmim. The block was redrawn to match, and its gap reads 3.3 to 6.3 ns over the corners after extraction.

Nodesets lost in extraction
---------------------------

The bias and the clock generator each carried a nodeset in their schematics, vbp at 2.4 V and the phases in phase 1, to start the search in the running state. Extraction drops them, so once every block came in extracted the search started from zero. With the delay nodes mended the schematic then converged in every run of open_loop, closed_loop, supply, unity_loop, static_gain, shutdown and startup at the five corners, but the extraction failed closed_loop at ff_cold and static_gain in phase 1 at ss_cold and ff_cold and in phase 2 at ff_cold, and static_gain fell back to a transient operating point in phase 2 at tt (``signoff sim`` at 2445d92). Every failure was in the first point of the DC sweep, at 0.96 V in. More iterations, a fixed gmin ladder of 50 steps or 100 source steps did not help. The nodesets now sit in furrow_amp, on the nets between the blocks, and the decks that wire the blocks themselves repeat them. With them each of the failed runs converged by gmin stepping, in 12 to 14 s against 45 s before. results/operating_points.txt holds the run of every bench (``make operating_points``).

Operating point without noopiter
--------------------------------

We tried to drop the option noopiter, which makes ngspice go straight to gmin stepping. With the delay nodes mended but before the nodesets were moved, and with every block extracted, the first 46 runs of the same seven benches without it held 9 failures and 11 fallbacks to a transient operating point, in open_loop, unity_loop, supply, startup and closed_loop at tt, ss_cold and ff_cold. With noopiter the same runs gave four failures and one fallback, all in the DC sweeps that the nodesets then mended. So the configurations keep noopiter, and it now holds on the schematic as well, since its failures there came from the delay nodes.

Power-down operating point in the benches
-----------------------------------------

The first shutdown deck took en low from the start and searched for the operating point in power-down, and the first wake-up deck did the same before en rose. With every stage off most inner nodes are held by leakage alone, and the search failed in 4 of the 10 wake-up runs. Both decks now start from the running operating point and take en low at 1 us, and the shutdown deck averages the currents over the last two clock periods of 20 us, 19 us after en falls. The wake-up deck holds en low for 10 us before it rises.

Chopper-mode transients stopped on the schematic
------------------------------------------------

The chopper-mode start-up stopped at 3.0 us at ff_cold on the schematic with "timestep too small" at inp, as a clock edge began, while the extraction ran. Steps held under 5 ns got through, but the trapezoidal method then let the stage 1 current averaged over a clock period drift from 300.7 to 306 uA over 5 us, and the settle time read 4.67 us. Gear got through as well, at 2.04 us, but it stopped at ff_wcs_cold on the extracted core earlier. The deck now keeps the trapezoidal method with its truncation tolerance cut from 7 to 1, which gets through with the stage 1 current flat at 307.4 uA and reads 2.04 us, as gear does. chop_swing stopped in the same way on the schematic at ff_cold, in both halves, 0.6 ns into the first clock edge (``make operating_points``). A truncation tolerance of 1 or 3 got both halves through and 2 or 4 only one of them, so chop_swing takes 1 too. That makes each chop_swing run on the extracted blocks about 1.6 times longer (4 min 21 s against 2 min 46 s at tt, by hand), and the error moves by under 0.0001 %. ``signoff sim signoff/furrow_amp.toml chop_swing startup --corner ff_cold --samples 0 --schematic`` at f554e19 runs through, with chop_function at 0.294 % and chop_startup at 2.04 us.

Shutdown deck's comparisons read as redirections
------------------------------------------------

The first shutdown deck picked the larger pin current with ``<`` in a let, and ngspice's control language took it as a redirection of the command's input. It wrote nothing useful and gave no error. The deck now uses ``lt`` and ``gt``, as the other decks do.

Planted fault mirror_diode_kept missed by the phase margin
----------------------------------------------------------

mirror_diode_kept leaves M3 a diode in phase 2, which cuts the first stage's gain there to about 3. The phase margin does not catch it, since the loop still crosses unity near 10 MHz with 80 deg, and it stayed a listed miss for two rounds. The static_gain bench now takes the closed-loop DC gain in each static phase from two operating points, and the row chop_gain_error holds it within 0.3 %. With the fault the gain error reads -100 % in both phases at tt and ff_cold, with the output no longer following the input, against -0.0033 to -0.0069 % without it.

CI over its time with every block extracted
-------------------------------------------

The first whole CI run with all four blocks extracted (b8587b4) spent 1350 s on the spec check of furrow_amp alone, against 693 s when only the core was extracted, and its faults were still running after 30 minutes, so it would have passed its 25 minutes by far. Magic extracts every finger as a device of its own, 1,092 MOS fingers in all that make 95 devices once parallel fingers are merged, and the run time follows the devices. closed_loop took 12.9 s at tt, against 0.7 s on the schematics. ``make`` now merges the parallel fingers of each extracted netlist into one device repeated by m, with the fingers' mean areas (scripts/merge_fingers.py), and every configuration simulates that netlist through signoff's extracted key, which checks it against the schematic and against Magic's capacitance. closed_loop then takes 1.1 s and reads the same gain error and a bandwidth 0.02 % lower, and unity_loop at ff_cold and vcm = 1.2 V reads 58.34 deg against 58.38 deg (hand runs on the netlists of f554e19). Our first merge drew one device of ng fingers instead, and it read that phase margin 0.8 deg higher, because PSP then takes the diffusions as shared between fingers and counts fewer gate edges, so we repeat one finger with m. The kit's mismatch model draws one sample for the merged device, where Magic's netlist drew one a finger. Its threshold and mobility terms scale with m, w and l, so they spread the same either way, but its width and length terms are drawn once for all of a device's fingers.

Start-up's reference operating point without noopiter
-----------------------------------------------------

With the merged netlists, ``signoff run signoff/furrow_bias.toml`` failed its startup row at tt and ss_cold with 20 us, the mark of a bias that never starts (a8bd79f). The bias had started within 2 us, but the reference operating point at full supply, to which the deck compares the final currents, had converged by direct Newton iteration to a point with vbp at -0.12 V, pd at -0.22 V and 98 nA in the bias. That configuration, like those of the core, the clock generator and the feedback network, had no noopiter, and furrow_amp's, which has it, found the running state at every corner. Every configuration now searches with noopiter.

Start-up ramp's operating point at 0 V
--------------------------------------

The same run noted that the start-up ramp's operating point at ff_cold, taken with the supply at 0 V and the input and ref at 1.0 V, converged only through ngspice's transient fallback. With the supply at 0 V the output's PMOS drain junction conducts from ref through the feedback network into the unpowered well, and gmin and source stepping both failed there. A ramp now starts from a chip with every node discharged (``tran ... uic``), which is also what a chip sees at power-up, and the wake-up, which starts from the running state, keeps its operating point. The settle time at ff_cold moved from 1.3379 to 1.3377 us, and at tt from 1.44 to 1.39 us, since the output no longer starts from the 0.38 V that the network held it at.

Macro's operating point without furrow_amp's nodeset
----------------------------------------------------

The first closed_loop run on the macro extracted whole (``signoff sim signoff/furrow_macro.toml closed_loop``, a21612d) met the bandwidth at tt and ss_hot, but at ff_cold its operating point failed and so did ngspice's transient fallback. Extraction drops every nodeset inside a drawn block, and furrow_amp is now one, so its start near the running vbp and in phase 1 was gone. The closed_loop deck repeats that nodeset on the instance's own nets (``v(xa.vbp)``, ``v(xa.p1)``, ``v(xa.p2)``), which equal the cell's on the schematic. All three corners of the macro's configuration then converge, with 1.634 MHz at ss_hot.

Metal4 notch and Via3 spacing in the macro's via stacks
-------------------------------------------------------

The macro's first DRC run found two Metal4 notches of 0.2 um and 40 Via3 width and spacing errors. The stacks on the core's vss rails began 0.2 um above the core's own Metal4 bridge between them, and the stack on the bias's vss rail put its cuts on top of the bias's own Via3s, where the bias's straps join that rail. Each stack on the core's vss rails now starts on the bridge, which is the same net, and ``cuts`` in layout/furrow_amp.py leaves out any cut that would come within array spacing of a block's own cut. The bias's vss stack keeps 102 of its 134 Via3 places.

Magic's LEF abstract
--------------------

Magic's ``lef write`` did not give the macro's abstract on its own. With ``-hide`` it wrote one OBS rectangle a layer, the bounding box of that layer's shapes, so TopMetal2 was blocked over 82,212 um2 from the input pair to C_c, where we keep out only 18,927 um2 over the two, and TopMetal1 was blocked only from x = 316 um on. Without it, each pin took its whole net down to Metal1 inside the blocks as PIN. With ``-pinonly`` a port label that overlaps one of its own net already written is left out, and one vdd strap and one vss strap came out as OBS. ``signoff run signoff/furrow_macro.toml --only lef`` passed that LEF, since its check asks only that every shape lies under a PIN or an OBS. The kit's Magic rules also compose metal6 with obsm5 where obsm6 is meant, so painting the TopMetal1 obstruction erased the straps. layout/furrow_amp_lef.tcl now paints Magic's obstruction layers for Metal1 to TopMetal1 over the whole box, paints the straps back, and labels each net's pins anew in pieces that do not overlap, before ``lef write -pinonly -nomaster``. TopMetal2 is blocked only where 134/23 marks it. Our own check, scripts/macro_lef.py, compares every PIN and OBS of the built LEF with the GDS in CI, since signoff's check would not catch a strap lost again.

Planted faults of the core that the macro refused
-------------------------------------------------

The first whole CI run with the macro (056b75f) failed furrow_amp's faults check, with two of its six faults given as errors and not as catches. mirror_diode_kept and cc_unit_oversized change the core's layout, and each fault's build, ``make``, then rebuilt the macro around it. The grown core left the macro's box in the first, and the 76 um C_c came within the clock generator's vss strap in the second, so layout/furrow_amp.py stopped with its own assertion and the whole build failed. Those faults are judged on furrow_amp.toml, which simulates the blocks and not the macro. ``make`` now leaves the macro and its LEF out where the script refuses the blocks, and goes on, as it does for a block that signoff extract refuses. signoff run on signoff/furrow_macro.toml then fails its drc, lvs and lef for want of the GDS, and the project's LEF test fails too, so a refused macro cannot pass CI. ``signoff run signoff/furrow_amp.toml --only faults`` then caught all six.

Macro's origin in the LEF
-------------------------

The first macro was drawn in the core's own coordinates, with its lower left corner at (-44, -17) um, and Magic's LEF carried ORIGIN 44 17. A chip's placer reads that correctly, but it makes every pin place in the LEF differ from the GDS's by the offset. layout/furrow_amp.py now moves the drawing so that the macro's corner is at the origin, and the LEF has ORIGIN 0 0.
