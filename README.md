# furrow_amp

furrow_amp is a low-noise, gain-of-ten, non-inverting sensor amplifier, delivered as hard IP for IHP SG13G2. It uses only the kit's 3.3 V MOS (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cmim capacitors. It is a two-stage Miller amplifier with a cascoded PMOS input pair and a cascoded NMOS mirror. Its right-half-plane zero is controlled by an rppd nulling resistor in series with the compensation capacitor, as in Black's R-C compensation method (High Speed CMOS A/D Conversion Techniques, Section 5.3.1C). The bias is a constant-gm cell whose resistor is also rppd, so the zero tracks 1/gm6 over process and temperature. A chopper mode, selected by the pin chop and clocked from the pin clk, chops the first stage to remove its flicker noise and random offset, and its cascodes and balanced input chopper hold its mean offset within 20 uV. In continuous mode the amplifier meets every row of the specification. The pin en switches it off, and in power-down it draws about 0.1 uA at worst. Each of its four blocks is drawn, and so is the whole macro, 513 um by 224.5 um, with its pins, its supply straps and a LEF for the chip's router.

```
              vdd
               |
  en -->+------+-----------------------------------------------+
        |  furrow_bias  (constant gm, K = 4, rppd R_bias, start-up, cascode bias, pd from en)
        |        vbp, vcn, vcp, pd +-------------------+
        +------------------|---------------------------|-------+
                           |                           |
    inp --[1k source]--+   |  furrow_stage1            |  furrow_stage2
                       +--(CH1 balanced, M1/M2 PMOS    (M6 NMOS common source, M7 PMOS source,
    fb ----------------+    pair with cascodes, M5 -n1-> C_c + R_z from out to n1) -----+---- out
                            tail, M3/M4 NMOS mirror                                    |
                            with cascodes, CH2)                                        |
                              p1 p2                                                    |
    clk, chop, pd --> furrow_clockgen (break-before-make phases p1, p2)                |
                                                                                       |
        furrow_feedback:  out --R_f 7.8k-- fb --R_g 0.87k-- ref (1.0 V from the bench) -+
```

The macro as layout/furrow_amp.py draws it, 513.0 um by 224.5 um, with the signal pins on Metal3 at the edge and the vdd and vss straps on TopMetal1:

```
                                                             en       clk  chop
     +-------------------------------------------------------|---------|---|-----+
     |  vdd strap along the top edge, with straps down to vdd1, vdd2, the bias   |
     |         +-----------------------------+--------------------+-----------+  |
     |         |                             |                    | furrow_   | p|
     |         | furrow_core, stage 1:       |    furrow_bias     | clockgen  | 1|
     | +-----+ | tail, input pair and        |                    +-----------+  |
 inp-| |furr-| | cascodes, mirror and        +--------------------+           | p|
 ref-| |ow_  | | cascodes, both choppers     |                    |    C_c    | d|
     | |feed-|fb-> inn                       |   furrow_core,     |           |  |
 out-| |back | |                             |   stage 2: M7, M6  |           | p|
     | |     | |                             |                    |           | 2|
     | +-----+ +-----------------------------+--------------------+-----------+  |
     |  channel under the core: out, p1, pd, p2                                  |
     |  vss strap along the bottom edge, with straps up to the core and the bias |
     +---------------------------------------------------------------------------+
```

## Results

The figures below come from `signoff run signoff/furrow_amp.toml` in the CI run at 1a09f5e. Every transistor bench simulates the four drawn blocks as extracted from their layouts (capacitance only), with the parallel fingers of each device merged into one (see Layout), so their source column reads "extracted blocks". The two model rows come from the model bench in the same run, which fills the Verilog-A model from block simulations of the extracted bias and core at each corner. Each figure is the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), and over both input common modes where the row asks for them. The datasheet (doc/datasheet.rst) gives the pins, the operating conditions, the curves, the chopper mode, the power-down mode, the model and the macro's integration.

| Row | Limit | Worst | Corner | Source | Status |
| --- | --- | --- | --- | --- | --- |
| noise_100k | at most 12 nV/rtHz | 9.25 nV/rtHz | ss_hot | extracted blocks | met |
| open_loop_gain | at least 80 dB | 106.4 dB | ff_hot, vcm = 0.8 V | extracted blocks | met |
| phase_margin | at least 55 deg | 58.3 deg | ff_cold, vcm = 1.2 V | extracted blocks | met |
| bandwidth | at least 1.5 MHz | 1.63 MHz | ss_hot | extracted blocks | met |
| offset_sigma | at most 2 mV | 0.32 mV | ff_hot, 30 samples | extracted blocks | met |
| startup | at most 5 us | 1.81 us | ss_hot | extracted blocks | met |
| supply_current | at most 1.5 mA | 1.38 mA | tt | extracted blocks | met |
| function_typical | at most 1 % | 0.16 % | tt | extracted blocks | met |
| function | at most 1 % | 0.21 % | ss_hot | extracted blocks | met |
| model_agreement | within 15 % | -3.21 % | ff_hot | model and extracted blocks | met |
| model_bandwidth | at least 1.5 MHz | 1.59 MHz | ss_hot | model | met |
| noise_1k (stretch) | at most 40 nV/rtHz | 36.5 nV/rtHz | ss_hot | extracted blocks | met |
| gain_error (stretch) | within 0.3 % | -0.0069 % | ff_hot | extracted blocks | met |
| gain_error_mismatch (stretch) | within 0.3 % | 0.171 % | ss_cold, 30 samples | extracted blocks | met |

The chopper-mode and power-down rows are the project's own, in signoff/furrow_amp.toml beside the locked ones, and they are held like them. The noise rows are estimates from .noise in each static phase, since ngspice has no periodic noise analysis. The rows marked printed carry no limit.

| Row | Limit | Worst | Corner | Source | Status |
| --- | --- | --- | --- | --- | --- |
| chop_phase_margin (phase 2) | at least 55 deg | 58.3 deg | ff_cold, vcm = 1.2 V | extracted blocks | met |
| chop_gain_error | within 0.3 % | -0.0069 % | ff_hot, phase 1 (phase 2 the same) | extracted blocks | met |
| chop_function | at most 1 % | 0.54 % | ss_hot | extracted blocks | met |
| chop_offset_sigma | at most 20 uV | 2.35 uV | ff_cold, 10 samples | extracted blocks | met |
| chop_offset_mean | within 20 uV | 11.0 uV | ss_hot (4.3 uV at tt, -5.3 uV at ff_cold), 10 samples | extracted blocks | met |
| chop_input_current | within 2.5 nA | within the bound, sign not resolved | every corner, mismatch off | extracted blocks | met |
| chop_noise_1k | at most 12 nV/rtHz | 8.79 nV/rtHz | ss_hot, out = ref (1.0 V) | extracted blocks, estimate from .noise | met |
| chop_noise_10 | at most 15 nV/rtHz | 8.79 nV/rtHz | ss_hot, out = ref (1.0 V) | extracted blocks, estimate from .noise | met |
| chop_supply_current | at most 1.5 mA | 1.39 mA | tt | extracted blocks | met |
| chop_startup | at most 5 us | 2.40 us | ss_hot | extracted blocks | met |
| clock_gap | at least 2 ns, at most 10 ns | 3.33 ns | ff_cold (3.33 to 6.29 ns), the pd edges included | extracted blocks | met |
| clock_gap_max | at most 10 ns | 6.29 ns | ss_hot | extracted blocks | met |
| shutdown_current (power-down) | at most 1 uA | 0.114 uA | ff_hot (under 0.001 uA at tt and the cold corners), both modes | extracted blocks | met |
| shutdown_pin_current (power-down) | at most 1 uA | 0.062 uA | ff_hot, into ref | extracted blocks | met |
| wakeup (power-down) | at most 5 us | 1.58 us | ss_cold and ff_hot, chopper mode (0.70 to 0.96 us in continuous mode) | extracted blocks | met |
| chop_ripple | printed | 34.1 to 50.8 mV peak to peak | tt, each of 10 mismatch samples | extracted blocks | printed |
| g_to_n1 | printed | -1.8 to +7.6 mV | every corner, vcm = 0.8 and 1.2 V | extracted blocks | printed |
| ch1_resistance | printed | 85.1 ohm | ss_hot, vcm = 1.2 V | input chopper's schematic | printed |

Each drawn block is also judged by its own configuration, and the whole macro by signoff/furrow_macro.toml, all in the same CI run. Each finds no DRC error and an LVS match on every cell that it lists, holds its row on the extracted blocks or macro that its bench holds, and catches its planted fault where it has one.

| Configuration | Cells extracted | Row | Worst | Verdict |
| --- | --- | --- | --- | --- |
| signoff/furrow_amp.toml | bias, clock generator, core, feedback | the specification's rows and the project's own, above, and six planted faults | as above | SIGNOFF PASS |
| signoff/furrow_core.toml | bias, clock generator, core | phase_margin, at least 55 deg in continuous mode at tt, ss_hot and ff_cold, and the fault pair_unit_swapped | 58.3 deg at ff_cold | SIGNOFF PASS |
| signoff/furrow_bias.toml | bias, clock generator, core, feedback | startup, at most 5 us at tt, ss_cold and ff_hot, and the fault bias_finger_as_diode | 1.71 us at ff_hot | SIGNOFF PASS |
| signoff/furrow_clockgen.toml | clock generator | clock_gap, 2 to 10 ns at tt, ss_hot and ff_cold, the pd edges included | 3.33 to 6.29 ns | SIGNOFF PASS |
| signoff/furrow_feedback.toml | feedback | feedback_resistance, at most 10 kohm at tt, ss_hot and ff_cold | 9.68 kohm at ss_hot | SIGNOFF PASS |
| signoff/furrow_macro.toml | the macro furrow_amp, extracted whole | bandwidth, at least 1.5 MHz at tt, ss_hot and ff_cold on the macro, with signoff's check of its LEF, and the fault fb_on_wrong_bridge | 1.63 MHz at ss_hot | SIGNOFF PASS |

signoff/pending, which `make test` prints at its end, lists what the specification and its plan still ask for, which today is the macro.

## Blocks

| Cell | Ports | Contents |
| --- | --- | --- |
| furrow_bias | vdd vss en vbp vcn vcp pd | beta multiplier with K = 4, 3.5 kohm rppd R_bias, 25 uA a branch at tt, start-up that lets go near 1 uA of loop current, one 25 uA branch (an NMOS diode over a tapped rppd string) that makes the cascode gates vcn and vcp, and the power-down inverter that makes pd from en, with the switches that pull vbp to vdd and vn, start and vcn to vss. Drawn in layout/furrow_bias.py |
| furrow_stage1 | vdd vss vbp vcn vcp inp inn n1 p1 p2 | 300 uA PMOS tail, 800 um by 2 um PMOS pair on its own well with 80 um by 0.45 um PMOS cascodes in the same well, 220 um by 4.5 um NMOS mirror with 80 um by 0.45 um NMOS cascodes, wired as two half-circuits between the input chopper CH1 and the output chopper CH2 |
| furrow_chopper | a b ya yb s1 s2 vss | four NMOS switches of minimum length, w and l given by each instance (CH2 18 um) |
| furrow_input_chopper | a b ya yb s1 s2 vdd vss | CH1: four 54 um NMOS switches, a 40 um dummy beside each on the input side and a 27 um one on the pair's gate side, the switches' gates through two inverters from each phase and the dummies' through one of 8.9 um, so that each dummy turns on as its switch turns off |
| furrow_stage2 | vdd vss vbp pd n1 out | 1000 uA PMOS source, 480 um by 1.25 um NMOS common source, C_c of 11.5 pF (two cmim of 62 um), R_z of 0.67 kohm and a 2 um NMOS that clamps n1 to vss in power-down |
| furrow_feedback | out fb ref vss | ten equal rppd units of 0.865 kohm, nine in R_f and one in R_g. Drawn in layout/furrow_feedback.py |
| furrow_clockgen | vdd vss clk chop pd p1 p2 | 3.3 V gates that make the break-before-make phases from clk, with p1 held high while chop is low or pd is high, and a 7.3 kohm rppd on a 600 fF cmim as each phase's delay. Drawn in layout/furrow_clockgen.py |
| furrow_core | vdd1 vdd2 vss vbp vcn vcp pd inp inn out p1 p2 | stage 1 on vdd1 and stage 2 on vdd2, drawn in layout/furrow_core.py |
| furrow_amp | vdd vss inp ref out clk chop en | bias, clock generator, core and feedback, with inn tied to fb. Drawn as the macro in layout/furrow_amp.py, with its LEF from layout/furrow_amp_lef.tcl |

The cells are hand-written SPICE in cells/, one block a file, and each device carries the reason for its size. The benches in benches/ are plain ngspice decks. Each drives the input through 1 kohm, loads the output with 10 pF, drives clk, chop and en through 1 kohm with 2 ns edges, and prints its figures as `name = number`.

| Bench | What it measures |
| --- | --- |
| noise | input-referred noise at 1 kHz and 100 kHz, gain 10, noiseless source, with each device's share written for `make noise_breakdown` |
| open_loop | open-loop gain, loop closed at DC by 1 GH with 1 F holding inn at AC ground |
| unity_loop | phase margin and unity-gain frequency from a Tian probe at inn, in the static phase that the parameter phase names |
| closed_loop | bandwidth, DC gain error and the feedback network's resistance |
| offset | input offset in unity gain, one mismatch sample a run |
| startup | settle time of the bias, stage 1 and stage 2 currents after a 1 us supply ramp with en rising with the supply, with the clock stopped or, in chopper mode, running and the currents averaged over a clock period. With wake = 1 it holds the supply up, takes en low for 10 us and times the wake-up from en rising, the output included |
| supply | supply current averaged over the last two clock periods of a transient, in either mode |
| swing | output error while the ideal output sweeps 0.4 to 2.6 V |
| chop_swing | chopper mode: output error averaged over each clock period while the ideal output sweeps 0.4 to 2.6 V (one half of the sweep a run) |
| chop_offset | chopper mode: input offset at gain 10, averaged over a whole clock period after two periods of settling, and the output ripple over that period |
| chop_input_current | chopper mode: input current from a 1 kohm source averaged over a whole clock period, and the spikes at inp and out at each edge, with the clock, source resistance and source capacitance as parameters |
| chop_noise | chopper mode: a command bench (benches/chop_noise.py) that estimates the noise at 10 Hz and 1 kHz from .noise in each static phase |
| clockgen | the clock generator's gap between the phases, its edges, its levels in continuous mode and its current |
| switch | one input chopper switch's on-resistance, and its thermal noise in .noise against 4kT/R_on |
| continuous_clock | continuous mode with the clock stopped and then running, for `make continuous_clock` |
| static_gain | chopper mode held in one static phase: the closed-loop DC gain error at gain 10 from two operating points 80 mV apart |
| shutdown | power-down: the supply current and the currents into inp and ref, averaged over the last two clock periods of a 20 us transient in which en falls at 1 us |
| mode_changes | power-down and mode changes in chopper mode, one case a run, for `make mode_changes` (sweeps/mode_changes.toml) |
| feedback | the feedback network alone: its total resistance from out to ref, for signoff/furrow_feedback.toml |
| model | a command bench (model/bench.py) that fills the Verilog-A model from block simulations at the corner, then runs closed_loop and noise on the model and on the transistors |

## Model

model/furrow_amp.va is a Verilog-A macromodel of the bias and core together, compiled by OpenVAF into build/model/furrow_amp.osdi by `make` and loaded through the configuration's [spice] osdi. It holds gm1 into ro1 and C1 at n1, gm6 into ro2 and C2 at the output, C_c in series with R_z between them, the input capacitance and an input-referred noise source with white and 1/f parts, with smooth limits on the stage currents and the output swing. The model bench measures every parameter at the corner it runs, from admittances of the core at 10 Hz and 1 MHz with the other nodes held at AC ground, .noise at 10 Hz, 1 kHz and 100 kHz, an overdriven operating point and a DC sweep of the output swing (model/extraction.py, tested on an ideal stand-in in tests/test_model.py). Its closed-loop bandwidth at gain 10 is 2.4 to 3.2 % under the transistors' at every corner (model_agreement, CI run at 1a09f5e).

## Layout

![furrow_core layout](doc/furrow_core_layout.png)

furrow_core is drawn by layout/furrow_core.py, one short KLayout script that places the kit's PCells (SG13_dev) and joins them with straight wires. `make` runs it into build/gds/furrow_core.gds, which is built and never committed, and `make layout_picture` draws the picture above from it. The core is 449 um by 206 um. From left to right it holds the input spines, stage 1, the spines of the cascodes' sources (pair_left, mirror_left, pair_right, mirror_right), of vcp and vcn and of n1 and the bias, with R_z beneath them, then stage 2, the output spine and C_c. Stage 1 holds, from the bottom up, the input chopper's gate-side dummies, the input chopper, its input-side dummies, the output chopper, the mirror and its cascodes, then the pair's cascodes and the pair in the pair's own n-well, and the tail. The input chopper's six inverters stand in columns to the right of the choppers, NMOS below and PMOS in an n-well on vdd1, drawn alike for the two phases. The choppers' phase lines p1 and p2 and the input chopper's own gate lines leave by spines to the right of the choppers, so that they cross no input, g or n1 wire, and each chopper row's tie strap lies as a grounded shield between its switches and the row above. vcp and vcn run from the cascodes' gate straps down to the core's lower edge on the far side of stage 1, away from p1 and p2.

| Device | Drawn as |
| --- | --- |
| CH1 (input chopper) | four switches of 54 um by 0.45 um in one row by the input spines, below the mirror, with the 40 um input-side dummies in the row above and the 27 um gate-side dummies in the row below, each in its switch's column |
| CH1's inverters | three a phase (4 and 2 um, 16 and 8 um, 8.9 and 4.45 um, PMOS and NMOS) in six columns right of the choppers |
| CH2 (output chopper) | four switches of 18 um by 0.45 um in one row between CH1 and the mirror |
| M1, M2 (pair) | 8 units a side of 100 um by 2 um in four rows, ABBA and BAAB in alternate rows, with a shorted dummy at each row end, in their own n-well on tail |
| M1C, M2C (pair cascodes) | 2 units a side of 40 um by 0.45 um in one row, ABBA, with a shorted dummy at each end, below the pair in its n-well on tail |
| M3, M4 (mirror) | 4 units a side of 55 um by 4.5 um in one row, ABBAABBA, with a shorted dummy at each end |
| M3C, M4C (mirror cascodes) | 2 units a side of 40 um by 0.45 um in one row above the mirror, ABBA, with a shorted dummy at each end |
| M5 (tail) | 12 bias units of 72 um by 1 um in one row, on the vdd1 well |
| M7 (output source) | 40 bias units of 72 um by 1 um in four rows, on the vdd2 well |
| M6 (common source) | 6 units of 80 um by 1.25 um in one row below M7, next to R_z |
| C_c | two cmim of 62 um by 62 um, their bottom plates abutted and their top plates joined across their whole width |
| R_z | one rppd strip of 4 um by 10 um under the n1 spines |

The other three blocks are drawn the same way, each by its own script in layout/ with its own configuration, and `make layout_picture` draws each one's picture.

| Block | Size | Drawn as |
| --- | --- | --- |
| furrow_bias | 137.6 um by 93.1 um | the K = 4 pair as 40 units of two 5 um fingers at L = 4 um, 80 fingers in all, in eight rows of five, each row one diode unit and four of the wide device with a shorted dummy at each end, the diode's unit in the second place and the fourth in turn so that the array is the same turned half a turn (common centroid). Above it the three PMOS devices (diode, mirror and cascode source) as twelve units of two 9 um fingers at L = 1 um, interdigitated ABCCBAABCCBA in one row with a dummy at each end, as M5 and M7 are drawn in the core. R_bias is one rppd body. The start-up's sense devices, the resistors of the cascode branch, the power-down switches, the inverter, the injection and the cascode diode stand to the right of the spines, away from the array |
| furrow_feedback | 134.5 um by 41.8 um | ten rppd units of 10 um by 33 um in one row with a grounded dummy at each end, R_g in the middle and R_f's nine on both sides of it, so that R_f's last unit ends beside R_g's head and fb is one short bridge at the top edge, far from out |
| furrow_clockgen | 69.3 um by 60.6 um | the gates in one row of PMOS over one row of NMOS with a channel of Metal3 tracks between them, phase 1 on the left and phase 2 as its mirror image, the two 7.3 kohm delay resistors side by side above them and the two 600 fF delay cmim side by side above those, all inside a ptap guard ring on vss |

![furrow_amp macro layout](doc/furrow_amp_layout.png)

The macro is drawn by layout/furrow_amp.py, which reads the four blocks' GDS, places them and joins them with straight wires, with no router. It is 513.0 um by 224.5 um, 0.1152 mm2 against the plan's 0.12 mm2. The bias fills the core's empty corner over stage 2 and the clock generator the corner over C_c, at the far end from inp and inn. The feedback network stands on its side at the left edge, with fb one straight Metal3 wire of 10 um to inn, and out, p1, pd and p2 run in a channel under the core. The script checks every wire against the blocks' own metal. vdd and vss are TopMetal1 straps along the top and bottom edges with straps to each block's rails, vdd1 and vdd2 apart, all clear of every cmim, and they reach the rails through stacks of Via3, Via4 and TopVia1 sized for the 1.94 mA that the macro draws at ff_hot. `make` writes the LEF with Magic's lef write (layout/furrow_amp_lef.tcl) into build/lef/furrow_amp.lef: the six signal pins on Metal3 and the straps as PIN, OBS over the whole macro on Metal1 to Metal5 and TopMetal1, and on TopMetal2 only over the input pair and C_c (design review, D1). scripts/macro_lef.py, run by the project's tests, compares every PIN and OBS with the GDS, since signoff's check of the LEF asks only that every shape lies under one. The datasheet's Integration section gives the pins, each layer's use, the straps against their currents and how the chip connects the macro.

Magic extracts every finger as a device of its own, 1,092 MOS fingers in the four blocks that make 95 devices once parallel fingers are merged, and the benches would spend most of their time on them. So `make` also runs `signoff extract` on each block (with layout/extraction.toml, which lists the drawn leaves without the netlist that `make` then writes) and merges each group of parallel fingers, those with the same nets, model, length and finger width, into one finger repeated by m, with the fingers' mean source and drain areas (scripts/merge_fingers.py, tested in tests/test_merge_fingers.py). Every configuration simulates build/merged/CELL.spice through signoff's extracted key, which checks it against the schematic and against Magic's capacitance. Every capacitor of Magic's netlist stays. On closed_loop at tt the merged netlist reads the same gain error and a bandwidth 0.02 % lower, and on unity_loop at ff_cold 58.34 deg against 58.38 deg, in a twelfth of the time. The kit's mismatch model then draws one sample a device where it drew one a finger. Its threshold and mobility terms scale with m, w and l, so they spread the same, but its width and length terms are drawn once for all of a device's fingers. signoff extract refuses a layout that does not match its schematic, and `make` then leaves that block's netlist out, so that signoff run judges the layout as it stands and its lvs and pex fail.

The core's script keeps every size in one table at its top, and the schematic keeps the same totals, which LVS compares after merging parallel units. A size changes in one line of that table, as the total w, l and ng of one side and the units that they split into, each of an even finger count, except the dummies with both ends on one net and the inverters' one-finger devices. The rows that the mirror and the cascodes fill are set apart, by MIRROR_ROWS, M1C_M2C_ROWS and M3C_M4C_ROWS. The floorplan is computed from the sizes, so a wider mirror or cascode moves the rows and spines beside it out, and a row of fingers over 18 um takes a second tie below it, for the latch-up rule LU.a. The cascodes' sources take the inner strips of their units, and every Metal2 strap ends at the farthest unit that it serves, which keeps the capacitance at the pair's and the mirror's drains small. Note that the kit's Magic rules count poly capacitance to the substrate or well over every gate as well as over field, at about 0.09 fF/um2. The extracted netlist therefore carries about 140 fF more from each of the pair's gates to the tail and about 50 fF more on n1 than the wiring alone, so the figures after extraction are slightly pessimistic.

## Use

The project needs `signoff`, the sign-off command that judges the design, together with ngspice, OpenVAF, KLayout, Magic, netgen and the IHP SG13G2 kit under $PDK_ROOT. These come with the machine image, since no package registry serves them. Only a run whose last line is SIGNOFF PASS is signed off. Today every configuration in signoff/ ends in SIGNOFF PASS, with every row met and every planted fault caught, and signoff/pending is empty: the specification and its plan ask for nothing that is unmet or not yet built.

Two commands set up and check the IP. `bash .ci/run` installs the packages that the project uses and then runs `make test`, which runs in a prepared tree as well. `make test` builds each drawn block's GDS and merged netlist and the compiled model, runs the project's own tests in tests/, where each bench deck and the model's extraction run on ideal stand-ins with known answers in place of the cells (tests/cases/), then signoff on every configuration in signoff/, and then prints signoff/pending. While designing, one bench runs at one corner with `signoff sim signoff/furrow_amp.toml BENCH --corner tt`, and `signoff extract layout/extraction.toml furrow_core` checks a layout change in seconds.

A whole CI run on a clean clone of 1a09f5e with an empty HOME took 5 min 27 s on 8 cores, under the 25 minutes that we hold it to. The spec check of furrow_amp took 120 s of it, for about 470 simulations of the extracted blocks: 300 mismatch samples for offset_sigma and gain_error_mismatch, 30 chopper-mode transients for chop_offset_sigma, chop_offset_mean and chop_ripple, ten chop_swing transients, 20 start-up and wake-up transients, ten shutdown transients, and the model and chop_noise commands at the five corners. Its six faults took 56 s. The macro's configuration takes about half a minute (34 s in a run of its own), most of it the macro's DRC, its extraction and its fault, and its bandwidth row on the extracted macro takes 8 s, so it needs no shorter bench. The four block configurations, the build with the macro and its LEF, and the project's own tests take the rest. Before the fingers were merged, the spec check alone took 1350 s (doc/failures.rst, CI over its time with every block extracted). Runs of the same code on this machine vary by up to about 10 %.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and it must turn a passing item into a failing one. The figures come from the CI run at 1a09f5e, and every fault is caught.

| Fault | Configuration | What it plants | Caught by |
| --- | --- | --- | --- |
| startup_dead | furrow_amp | the start-up injection's gate wired to vss, so it never conducts, in the bias's layout and schematic alike | startup, at every corner. The bias stays dead for the whole 20 us at tt, ss_cold, ss_hot and ff_cold, and leakage starts it only after 11.4 us at ff_hot |
| pullup_left_on | furrow_amp | the start-up's pull-up with its gate left on vss, as before power-down was added, in the layout and the schematic alike, so it stays on with en low and its current flows through the switch that holds the node start at vss | shutdown_current, which reads 1.15 uA at tt, 1.05 at ss_cold, 1.81 at ff_cold, 0.69 at ss_hot and 0.88 at ff_hot, over its 1 uA at three corners in both modes |
| pair_unit_swapped | furrow_core | one unit of M1 drawn as M2 in every second row of the pair's centroid | lvs, which finds M1 at 600 um and M2 at 1000 um against 800 um each |
| bias_finger_as_diode | furrow_bias | one unit of the bias's wide NMOS, two of its fingers, with its drain strapped to vn as the diode's are, in the layout only | lvs on signoff/furrow_bias.toml, which finds ten NMOS devices in the layout against nine in the schematic and vn no longer matched |
| cc_unit_oversized | furrow_amp | the C_c units sized for 1.0 fF/um2 in place of the cmim's 1.5 fF/um2, 76 um square instead of 62 um, in the layout and the schematic alike | model_bandwidth, which falls to 1.03 MHz at ss_hot and under 1.5 MHz at three corners |
| mirror_outside_chopper | furrow_amp | the mirror wired as in the continuous stage (M3 a diode on g, M4's drain on n1), so that CH2 swaps only the pair's drains and the mirror's flicker noise is not chopped, in the layout and the schematic alike | chop_noise_1k with out = ref, which rises to 28.8 nV/rtHz at ss_hot and lies between 17.7 and 28.8 nV/rtHz over the five corners |
| dummies_on_own_phase | furrow_amp | CH1's dummies driven by their own switch's gate line in place of its inverse, so that they turn off with their switch and take up none of its charge, in the layout and the schematic alike | chop_input_current, which reaches -77 nA at ff_cold and lies between -25 and -77 nA over the five corners |
| mirror_diode_kept | furrow_amp | M3's gate left on its own drain, as in the continuous stage, in the layout and the schematic alike | chop_gain_error, which reads -99.96 to -100 % in both phases at every corner, with the output no longer following the input. It was a listed miss while the phase margin alone was asked to catch it, since phase 2 kept its margin |
| fb_on_wrong_bridge | furrow_macro | the macro's fb wire drawn to a pad two slots along the feedback network's row, on the bridge between R_f's seventh and eighth units, so that inn takes the output through seven units of R_f and three to ref | lvs on signoff/furrow_macro.toml, which finds R_f at 231 um and R_g at 99 um of rppd length against 297 um and 33 um |

## Sweeps outside CI

These make targets run sweeps and records that are too long or too wide for CI, and their results are committed in results/ with the target that made them. Every record was made at a02f4e9 with every block extracted from its layout and the fingers merged, except the noise breakdown, which runs on the schematics so that the devices keep their names. furrow_amp joins the blocks by ideal wires in these records, as in CI, and `make macro_records` sets the main figures on the macro extracted whole beside them.

| Target | What it runs | Result |
| --- | --- | --- |
| `make crossings` | noise, open_loop, unity_loop, closed_loop, startup, supply, swing, clockgen, switch, chop_noise, shutdown and static_gain at six crossed corners (ss with bcs passives and ff with wcs, each at -40 and 125 C, and ss_cold and ff_hot at 3.6 V), with the chopper-mode and power-down rows of those benches beside the continuous ones, on every block extracted | Every binding row, every chopper-mode row and every power-down row holds. noise_1k is 37.1 nV/rtHz at ss_bcs_hot, phase_margin 58.9 deg and chop_phase_margin 58.8 deg at ss_bcs_cold, chop_noise_1k 8.63 nV/rtHz at ff_wcs_hot with out = ref, chop_startup 2.45 us and wakeup 1.73 us at ss_bcs_hot, and shutdown_current 0.125 uA at ff_hot_high |
| `make ramp_sweep` | startup with supply ramps of 0.1, 1, 10 and 100 us at the five corners, in continuous mode, on every block extracted | The bias starts in every case. The currents settle within 1.15 us of the start of a 0.1 us ramp, 0.10 us after the end of a 10 us ramp, and before the end of a 100 us ramp |
| `make supply_corners` | supply in both modes at the five corners, on every block extracted, since the supply rows bind at tt alone, and startup for each stage's current | 1.05 mA at ss_cold to 1.94 mA at ff_hot, 1.38 mA at tt, and 4.4 to 5.6 uA more in chopper mode. At ff_hot the bias draws 0.11 mA, stage 1 0.42 mA and stage 2 1.41 mA |
| `make chop_noise` | the chop_noise bench at the five corners on every block extracted, then its estimate from 0.1 Hz to 10 MHz beside continuous mode (results/chop_noise.txt) | With out = ref (1.0 V), 6.85 nV/rtHz at 100 Hz at tt in chopper mode (an estimate from .noise) against 96 nV/rtHz in continuous mode, and within 0.4 nV/rtHz of the 10 Hz level down to 0.1 Hz at every corner |
| `make chop_precision` | chop_offset and chop_input_current with mismatch off at 200 kHz, 500 kHz and 1 MHz at the five corners, and the input current with 10 pF on inp, on every block extracted (sweeps/chop_precision.toml, results/chop_precision.txt) | Mean offset -2.5 to 4.5 uV at 200 kHz, -4.9 to 11.3 uV at 500 kHz and -8.9 to 22.7 uV at 1 MHz. With 10 pF on inp, -10.7 to +0.9 nA at 500 kHz. The input current from the bare 1 kohm source is given only by its bound, since the bench does not resolve its sign |
| `make continuous_clock` | continuous mode with the clock stopped and then running at 500 kHz, at the five corners, on every block extracted | The output moves by at most 0.75 uV (ss_hot) once the clock runs, and by under 0.00005 uV averaged over eight periods. With the core alone extracted it moved by at most 0.0004 uV, and we have not traced the path that the drawn blocks added |
| `make model_records` | the model bench at the five corners, then a noise spectrum from 0.1 Hz to 10 MHz and a 1 kHz sine at 2.2 V peak to peak on each filled model, with the transistors beside it, every block extracted (results/model_noise.txt, model_distortion.txt and zero_tracking.txt) | 7.85 uV rms input-referred over 0.1 Hz to 1 MHz at tt on the model (7.87 on the transistors), continuous mode. THD 0.00005 % on the model and 0.0002 % on the transistors at tt. gm6 R_z within 4.99 to 5.49 over the corners |
| `make mode_changes` | power-down and mode changes in chopper mode at the five corners, every block extracted (sweeps/mode_changes.toml): en low for 20 ns, 1 us and 10 us, chop toggled while en is low, and en rising with the clock running after a supply ramp with en low | Every case ends with the amplifier working, its output error at most 0.0047 % of the span, and the phases never overlap, the higher of their lower levels at most 0.21 V against the 1.0 V at which a switch starts to conduct (results/mode_changes.txt) |
| `make operating_points` | every bench of signoff/furrow_amp.toml at the five corners with mismatch off, once on the schematics and once with every block extracted, and how each run found its operating point (scripts/operating_points.py) | All 145 runs find their operating points on the schematics and all 145 on the extracted blocks, with no fallback to a transient operating point (results/operating_points.txt) |
| `make noise_breakdown` | .noise with each device's contribution at ss_hot, 1 kHz and 100 kHz, on the schematic so that the devices keep their names, in continuous mode | At 1 kHz the mirror gives 58 % of the noise power and the pair 41 %. At 100 kHz the pair gives 44 %, the mirror 32 % and R_g 19 %, and the cascodes under 0.1 % |

`make datasheet_plots` draws the datasheet's curves from `signoff sim` runs on every block extracted, and `make layout_picture` draws each drawn block's layout and the macro's.

## Documents

doc/datasheet.rst is the datasheet. doc/design_review.rst keeps the findings of the design review and the test or run that covers each. doc/failures.rst keeps each design failure met so far, with its cause and fix.
