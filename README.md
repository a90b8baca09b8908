# furrow_amp

furrow_amp is a low-noise, gain-of-ten, non-inverting sensor amplifier, delivered as hard IP for IHP SG13G2. It uses only the kit's 3.3 V MOS (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cmim capacitors. It is a two-stage Miller amplifier with a cascoded PMOS input pair and a cascoded NMOS mirror. Its right-half-plane zero is controlled by an rppd nulling resistor in series with the compensation capacitor, as in Black's R-C compensation method (High Speed CMOS A/D Conversion Techniques, Section 5.3.1C). The bias is a constant-gm cell whose resistor is also rppd, so the zero tracks 1/gm6 over process and temperature. A chopper mode, selected by the pin chop and clocked from the pin clk, chops the first stage to remove its flicker noise and random offset, and its cascodes and balanced input chopper hold its mean offset within 20 uV. In continuous mode the amplifier meets every row of the specification.

```
              vdd
               |
        +------+-----------------------------------------------+
        |  furrow_bias  (constant gm, K = 4, rppd R_bias, start-up, cascode bias)
        |        vbp, vcn, vcp ----+-------------------+
        +------------------|---------------------------|-------+
                           |                           |
    inp --[1k source]--+   |  furrow_stage1            |  furrow_stage2
                       +--(CH1 balanced, M1/M2 PMOS    (M6 NMOS common source, M7 PMOS source,
    fb ----------------+    pair with cascodes, M5 -n1-> C_c + R_z from out to n1) -----+---- out
                            tail, M3/M4 NMOS mirror                                    |
                            with cascodes, CH2)                                        |
                              p1 p2                                                    |
    clk, chop --> furrow_clockgen (break-before-make phases p1, p2)                    |
                                                                                       |
        furrow_feedback:  out --R_f 7.8k-- fb --R_g 0.87k-- ref (1.0 V from the bench) -+
```

## Results

The figures below come from `signoff run signoff/furrow_amp.toml`, the run that CI makes. Every transistor bench simulates furrow_core as extracted from its layout (capacitance only), with the bias, the clock generator and the feedback network as schematics, so their source column reads "extracted core". The two model rows come from the model bench in the same run, which fills the Verilog-A model from block simulations of the extracted core at each corner. Each figure is the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), and over both input common modes where the row asks for them. The datasheet (doc/datasheet.rst) gives the pins, the operating conditions, the curves, the chopper mode and the model.

| Row | Limit | Worst | Corner | Source | Status |
| --- | --- | --- | --- | --- | --- |
| noise_100k | at most 12 nV/rtHz | 9.25 nV/rtHz | ss_hot | extracted core | met |
| open_loop_gain | at least 80 dB | 106.4 dB | ff_hot, vcm = 0.8 V | extracted core | met |
| phase_margin | at least 55 deg | 58.4 deg | ff_cold, vcm = 1.2 V | extracted core | met |
| bandwidth | at least 1.5 MHz | 1.63 MHz | ss_hot | extracted core | met |
| offset_sigma | at most 2 mV | 0.29 mV | ss_hot, 30 samples | extracted core | met |
| startup | at most 5 us | 1.67 us | ss_hot | extracted core | met |
| supply_current | at most 1.5 mA | 1.38 mA | tt | extracted core | met |
| function_typical | at most 1 % | 0.16 % | tt | extracted core | met |
| function | at most 1 % | 0.21 % | ss_hot | extracted core | met |
| model_agreement | within 15 % | -3.16 % | ff_hot | model and extracted core | met |
| model_bandwidth | at least 1.5 MHz | 1.60 MHz | ss_hot | model | met |
| noise_1k (stretch) | at most 40 nV/rtHz | 36.5 nV/rtHz | ss_hot | extracted core | met |
| gain_error (stretch) | within 0.3 % | -0.0069 % | ff_hot | extracted core | met |
| gain_error_mismatch (stretch) | within 0.3 % | -0.207 % | ff_hot, 30 samples | extracted core | met |

The chopper mode's rows are the project's own, in signoff/furrow_amp.toml beside the locked ones, and they are held like them. The noise rows are estimates from .noise in each static phase, since ngspice has no periodic noise analysis. The rows marked printed carry no limit.

| Row | Limit | Worst | Corner | Source | Status |
| --- | --- | --- | --- | --- | --- |
| chop_phase_margin (phase 2) | at least 55 deg | 58.3 deg | ff_cold, vcm = 1.2 V | extracted core | met |
| chop_function | at most 1 % | 0.54 % | ss_hot | extracted core | met |
| chop_offset_sigma | at most 20 uV | 1.25 uV | ff_cold, 10 samples | extracted core | met |
| chop_offset_mean | within 20 uV | 15.5 uV | ss_hot (9.8 uV at tt, 0.3 uV at ff_cold), 10 samples | extracted core | met |
| chop_input_current | within 2.5 nA | -1.32 nA | ff_cold (-1.32 to +1.00 nA over the corners), mismatch off | extracted core | met |
| chop_noise_1k | at most 12 nV/rtHz | 8.79 nV/rtHz | ss_hot | extracted core, estimate from .noise | met |
| chop_noise_10 | at most 15 nV/rtHz | 8.79 nV/rtHz | ss_hot | extracted core, estimate from .noise | met |
| chop_supply_current | at most 1.5 mA | 1.38 mA | tt | extracted core | met |
| chop_startup | at most 5 us | 2.28 us | ss_hot | extracted core | met |
| clock_gap | at least 2 ns, at most 10 ns | 3.21 ns | ff_cold (3.21 to 6.02 ns) | schematic | met |
| clock_gap_max | at most 10 ns | 6.02 ns | ss_hot | schematic | met |
| chop_ripple | printed | 32.4 to 38.6 mV peak to peak | tt, each of 10 mismatch samples | extracted core | printed |
| g_to_n1 | printed | -1.8 to +7.6 mV | every corner, vcm = 0.8 and 1.2 V | extracted core | printed |
| ch1_resistance | printed | 85.1 ohm | ss_hot, vcm = 1.2 V | schematic | printed |

The drawn core is also judged on its own by `signoff run signoff/furrow_core.toml`. It has no DRC errors, matches its schematic in LVS, and holds the phase margin after extraction at tt (66.3 deg), ss_hot (72.1 deg) and ff_cold (57.9 deg) in continuous mode, with furrow_bias and furrow_clockgen as plain schematics. Everything still open is listed in signoff/pending, which `make test` prints at its end.

## Blocks

| Cell | Ports | Contents |
| --- | --- | --- |
| furrow_bias | vdd vss vbp vcn vcp | beta multiplier with K = 4, 3.5 kohm rppd R_bias, 25 uA a branch at tt, start-up that lets go near 1 uA of loop current, and one 25 uA branch (an NMOS diode over a tapped rppd string) that makes the cascode gates vcn and vcp |
| furrow_stage1 | vdd vss vbp vcn vcp inp inn n1 p1 p2 | 300 uA PMOS tail, 800 um by 2 um PMOS pair on its own well with 80 um by 0.45 um PMOS cascodes in the same well, 220 um by 4.5 um NMOS mirror with 80 um by 0.45 um NMOS cascodes, wired as two half-circuits between the input chopper CH1 and the output chopper CH2 |
| furrow_chopper | a b ya yb s1 s2 vss | four NMOS switches of minimum length, w and l given by each instance (CH2 18 um) |
| furrow_input_chopper | a b ya yb s1 s2 vdd vss | CH1: four 54 um NMOS switches, a 40 um dummy beside each on the input side and a 27 um one on the pair's gate side, the switches' gates through two inverters from each phase and the dummies' through one of 8.9 um, so that each dummy turns on as its switch turns off |
| furrow_stage2 | vdd vss vbp n1 out | 1000 uA PMOS source, 480 um by 1.25 um NMOS common source, C_c of 11.5 pF (two cmim of 62 um) and R_z of 0.67 kohm |
| furrow_feedback | out fb ref vss | ten equal rppd units of 0.865 kohm, nine in R_f and one in R_g |
| furrow_clockgen | vdd vss clk chop p1 p2 | 3.3 V gates that make the break-before-make phases from clk, with p1 held high while chop is low |
| furrow_core | vdd1 vdd2 vss vbp vcn vcp inp inn out p1 p2 | stage 1 on vdd1 and stage 2 on vdd2, drawn in layout/furrow_core.py |
| furrow_amp | vdd vss inp ref out clk chop | bias, clock generator, core and feedback, with inn tied to fb |

The cells are hand-written SPICE in cells/, one block a file, and each device carries the reason for its size. The benches in benches/ are plain ngspice decks. Each drives the input through 1 kohm, loads the output with 10 pF, drives clk and chop through 1 kohm with 2 ns edges, and prints its figures as `name = number`.

| Bench | What it measures |
| --- | --- |
| noise | input-referred noise at 1 kHz and 100 kHz, gain 10, noiseless source, with each device's share written for `make noise_breakdown` |
| open_loop | open-loop gain, loop closed at DC by 1 GH with 1 F holding inn at AC ground |
| unity_loop | phase margin and unity-gain frequency from a Tian probe at inn, in the static phase that the parameter phase names |
| closed_loop | bandwidth, DC gain error and the feedback network's resistance |
| offset | input offset in unity gain, one mismatch sample a run |
| startup | settle time of the bias, stage 1 and stage 2 currents after a 1 us supply ramp, with the clock stopped or, in chopper mode, running and the currents averaged over a clock period |
| supply | supply current averaged over the last two clock periods of a transient, in either mode |
| swing | output error while the ideal output sweeps 0.4 to 2.6 V |
| chop_swing | chopper mode: output error averaged over each clock period while the ideal output sweeps 0.4 to 2.6 V (one half of the sweep a run) |
| chop_offset | chopper mode: input offset at gain 10, averaged over a whole clock period after two periods of settling, and the output ripple over that period |
| chop_input_current | chopper mode: input current from a 1 kohm source averaged over a whole clock period, and the spikes at inp and out at each edge, with the clock, source resistance and source capacitance as parameters |
| chop_noise | chopper mode: a command bench (benches/chop_noise.py) that estimates the noise at 10 Hz and 1 kHz from .noise in each static phase |
| clockgen | the clock generator's gap between the phases, its edges, its levels in continuous mode and its current |
| switch | one input chopper switch's on-resistance, and its thermal noise in .noise against 4kT/R_on |
| continuous_clock | continuous mode with the clock stopped and then running, for `make continuous_clock` |
| model | a command bench (model/bench.py) that fills the Verilog-A model from block simulations at the corner, then runs closed_loop and noise on the model and on the transistors |

## Model

model/furrow_amp.va is a Verilog-A macromodel of the bias and core together, compiled by OpenVAF into build/model/furrow_amp.osdi by `make` and loaded through the configuration's [spice] osdi. It holds gm1 into ro1 and C1 at n1, gm6 into ro2 and C2 at the output, C_c in series with R_z between them, the input capacitance and an input-referred noise source with white and 1/f parts, with smooth limits on the stage currents and the output swing. The model bench measures every parameter at the corner it runs, from admittances of the core at 10 Hz and 1 MHz with the other nodes held at AC ground, .noise at 10 Hz, 1 kHz and 100 kHz, an overdriven operating point and a DC sweep of the output swing (model/extraction.py, tested on an ideal stand-in in tests/test_model.py). Its closed-loop bandwidth at gain 10 is 1.4 to 1.9 % under the transistors' at every corner.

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

The script keeps every size in one table at its top, and the schematic keeps the same totals, which LVS compares after merging parallel units. A size changes in one line of that table, as the total w, l and ng of one side and the units that they split into, each of an even finger count, except the dummies with both ends on one net and the inverters' one-finger devices. The rows that the mirror and the cascodes fill are set apart, by MIRROR_ROWS, M1C_M2C_ROWS and M3C_M4C_ROWS. The floorplan is computed from the sizes, so a wider mirror or cascode moves the rows and spines beside it out, and a row of fingers over 18 um takes a second tie below it, for the latch-up rule LU.a. The cascodes' sources take the inner strips of their units, and every Metal2 strap ends at the farthest unit that it serves, which keeps the capacitance at the pair's and the mirror's drains small. Note that the kit's Magic rules count poly capacitance to the substrate or well over every gate as well as over field, at about 0.09 fF/um2. The extracted netlist therefore carries about 140 fF more from each of the pair's gates to the tail and about 50 fF more on n1 than the wiring alone, so the figures after extraction are slightly pessimistic.

## Use

The project needs `signoff`, the sign-off command that judges the design, together with ngspice, OpenVAF, KLayout, Magic, netgen and the IHP SG13G2 kit under $PDK_ROOT. These come with the machine image, since no package registry serves them. Only a run whose last line is SIGNOFF PASS is signed off. Today signoff/furrow_core.toml ends in SIGNOFF PASS, and signoff/furrow_amp.toml in SIGNOFF OPEN. Every row of both is met, and the one open item is the planted fault mirror_diode_kept, which no row catches and which stays listed in signoff/pending as a miss.

Two commands set up and check the IP. `bash .ci/run` installs the packages that the project uses and then runs `make test`, which runs in a prepared tree as well. `make test` builds the core's GDS and the compiled model, runs the project's own tests in tests/, where each bench deck and the model's extraction run on ideal stand-ins with known answers in place of the cells (tests/cases/), then signoff on every configuration in signoff/, and then prints signoff/pending. While designing, one bench runs at one corner with `signoff sim signoff/furrow_amp.toml BENCH --corner tt`, and `signoff extract signoff/furrow_core.toml furrow_core` checks a layout change in seconds.

A whole CI run on a clean clone of commit 23339b1 took 14 min 10 s on 8 cores, under the 20 minutes that we hold it to. The spec check of furrow_amp took 693 s of it, for about 410 simulations of the extracted core: 300 mismatch samples for offset_sigma and gain_error_mismatch, 30 chopper-mode transients for chop_offset_sigma, chop_offset_mean and chop_ripple, ten chop_swing transients, five chop_input_current transients, and the model and chop_noise commands at the five corners. Its faults took 125 s, and signoff/furrow_core.toml about 40 s. The project's own tests take about four seconds. Runs of the same code on this machine vary by up to about 10 %. doc/failures.rst (CI at its time limit) gives the earlier runs and what was cut.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and it must turn a passing item into a failing one.

| Fault | Configuration | What it plants | Caught by |
| --- | --- | --- | --- |
| startup_dead | furrow_amp | the start-up injection's gate wired to vss, so it never conducts | startup, at every corner. The bias stays dead for the whole 20 us at tt, ss_cold, ss_hot and ff_cold, and leakage starts it only after 12.1 us at ff_hot |
| pair_unit_swapped | furrow_core | one unit of M1 drawn as M2 in every second row of the pair's centroid | lvs, which finds M1 at 600 um and M2 at 1000 um against 800 um each |
| cc_unit_oversized | furrow_amp | the C_c units sized for 1.0 fF/um2 in place of the cmim's 1.5 fF/um2, 76 um square instead of 62 um, in the layout and the schematic alike | model_bandwidth, which falls to 1.03 MHz at ss_hot and under 1.5 MHz at three corners |
| mirror_outside_chopper | furrow_amp | the mirror wired as in the continuous stage (M3 a diode on g, M4's drain on n1), so that CH2 swaps only the pair's drains and the mirror's flicker noise is not chopped, in the layout and the schematic alike | chop_noise_1k, which rises to 28.8 nV/rtHz at ss_hot and over 17 nV/rtHz at every corner |
| dummies_on_own_phase | furrow_amp | CH1's dummies driven by their own switch's gate line in place of its inverse, so that they turn off with their switch and take up none of its charge, in the layout and the schematic alike | chop_input_current, which reaches -92 nA at ff_cold and lies between -33 and -92 nA over the five corners |
| mirror_diode_kept | furrow_amp | M3's gate left on its own drain, as in the continuous stage, in the layout and the schematic alike | not caught by chop_phase_margin, a listed miss in signoff/pending. Phase 2 keeps 80 deg of margin at ff_cold, because the first stage's gain falls only to about 3 and the loop still crosses unity near 10 MHz (doc/failures.rst) |

## Sweeps outside CI

These make targets run sweeps and records that are too long or too wide for CI, and their results are committed in results/ with the target that made them.

| Target | What it runs | Result |
| --- | --- | --- |
| `make crossings` | noise, open_loop, unity_loop, closed_loop, startup, supply, swing, clockgen, switch and chop_noise at six crossed corners (ss with bcs passives and ff with wcs, each at -40 and 125 C, and ss_cold and ff_hot at 3.6 V), with the chopper-mode rows of those benches beside the continuous ones, on the extracted core | Every binding row and every chopper-mode row holds. noise_1k is 37.1 nV/rtHz at ss_bcs_hot, phase_margin 59.0 deg and chop_phase_margin 58.9 deg at ss_bcs_cold, chop_noise_1k 8.63 nV/rtHz at ff_wcs_hot, and chop_startup 2.33 us at ss_bcs_hot |
| `make ramp_sweep` | startup with supply ramps of 0.1, 1, 10 and 100 us at the five corners, in continuous mode, on the extracted core | The bias starts in every case. The currents settle within 1.0 us of the start of a 0.1 us ramp, 0.08 us after the end of a 10 us ramp, and before the end of a 100 us ramp |
| `make supply_corners` | supply in both modes at the five corners, on the extracted core, since the supply rows bind at tt alone | 1.05 mA at ss_cold to 1.94 mA at ff_hot, 1.38 mA at tt, and 3 to 4 uA more in chopper mode |
| `make chop_noise` | the chop_noise bench at the five corners, then its estimate from 0.1 Hz to 10 MHz beside continuous mode (results/chop_noise.txt) | 6.85 nV/rtHz at 100 Hz at tt in chopper mode (an estimate from .noise) against 96 nV/rtHz in continuous mode, and within 0.4 nV/rtHz of the 10 Hz level down to 0.1 Hz at every corner |
| `make chop_precision` | chop_offset and chop_input_current with mismatch off at 200 kHz, 500 kHz and 1 MHz at the five corners, and the input current with 10 pF on inp, on the extracted core (sweeps/chop_precision.toml, results/chop_precision.txt) | Mean offset -0.4 to 6.3 uV at 200 kHz, 0.4 to 15.6 uV at 500 kHz and 1.6 to 31.3 uV at 1 MHz. Input current within 0.53, 1.32 and 2.65 nA. With 10 pF on inp, -9.6 to +1.3 nA at 500 kHz |
| `make continuous_clock` | continuous mode with the clock stopped and then running at 500 kHz, at the five corners, on the extracted core | The output moves by at most 0.0004 uV once the clock runs, at every corner |
| `make model_records` | the model bench at the five corners, then a noise spectrum from 0.1 Hz to 10 MHz and a 1 kHz sine at 2.2 V peak to peak on each filled model, with the transistors beside it (results/model_noise.txt, model_distortion.txt and zero_tracking.txt) | 7.78 uV rms input-referred over 0.1 Hz to 1 MHz at tt on the model (7.80 on the transistors), continuous mode. THD 0.0006 % on the model and 0.0013 % on the transistors at tt. gm6 R_z within 4.98 to 5.48 over the corners. These records were made on the core before the cascodes and the balanced input chopper, and were not rerun |
| `make noise_breakdown` | .noise with each device's contribution at ss_hot, 1 kHz and 100 kHz, on the schematic so that the devices keep their names, in continuous mode | At 1 kHz the mirror gives 58 % of the noise power and the pair 41 %. At 100 kHz the pair gives 44 %, the mirror 32 % and R_g 19 %, and the cascodes under 0.1 % |

`make datasheet_plots` draws the datasheet's curves from `signoff sim` runs, and `make layout_picture` draws the core's layout.

## Documents

doc/datasheet.rst is the datasheet. doc/design_review.rst keeps the findings of the design review and the test or run that covers each. doc/failures.rst keeps each design failure met so far, with its cause and fix.
