# furrow_amp

furrow_amp is a low-noise, gain-of-ten, non-inverting sensor amplifier, delivered as hard IP for IHP SG13G2. It uses only the kit's 3.3 V MOS (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cmim capacitors. It is a two-stage Miller amplifier with a PMOS input pair. Its right-half-plane zero is controlled by an rppd nulling resistor in series with the compensation capacitor, as in Black's R-C compensation method (High Speed CMOS A/D Conversion Techniques, Section 5.3.1C). The bias is a constant-gm cell whose resistor is also rppd, so the zero tracks 1/gm6 over process and temperature.

```
              vdd
               |
        +------+-----------------------------------------------+
        |  furrow_bias  (constant gm, K = 4, rppd R_bias, start-up)
        |        vbp ------+---------------------------+
        +------------------|---------------------------|-------+
                           |                           |
    inp --[1k source]--+   |  furrow_stage1            |  furrow_stage2
                       +--(M1/M2 PMOS pair, M5 tail,   (M6 NMOS common source, M7 PMOS source,
    fb ----------------+    M3/M4 NMOS mirror) --n1-->  C_c + R_z from out to n1) -----+---- out
                                                                                       |
        furrow_feedback:  out --R_f 7.8k-- fb --R_g 0.87k-- ref (1.0 V from the bench) -+
```

## Results

The figures below come from `signoff run signoff/furrow_amp.toml`, the run that CI makes. Every transistor bench simulates furrow_core as extracted from its layout (capacitance only), with the bias and the feedback network as schematics, so their source column reads "extracted core". The two model rows come from the model bench in the same run, which fills the Verilog-A model from block simulations of the extracted core at each corner. Each figure is the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), and over both input common modes where the row asks for them. The datasheet (doc/datasheet.rst) gives the pins, the operating conditions, the curves and the model.

| Row | Limit | Worst | Corner | Source | Status |
| --- | --- | --- | --- | --- | --- |
| noise_100k | at most 12 nV/rtHz | 9.07 nV/rtHz | ss_hot | extracted core | met |
| open_loop_gain | at least 80 dB | 87.4 dB | ff_hot, vcm = 0.8 V | extracted core | met |
| phase_margin | at least 55 deg | 58.6 deg | ff_cold, vcm = 0.8 V | extracted core | met |
| bandwidth | at least 1.5 MHz | 1.72 MHz | ss_hot | extracted core | met |
| offset_sigma | at most 2 mV | 0.36 mV | ff_hot, 30 samples | extracted core | met |
| startup | at most 5 us | 1.61 us | ss_hot | extracted core | met |
| supply_current | at most 1.5 mA | 1.25 mA | tt | extracted core | met |
| function_typical | at most 1 % | 0.29 % | tt | extracted core | met |
| function | at most 1 % | 0.39 % | ss_hot | extracted core | met |
| model_agreement | within 15 % | -1.27 % | ff_cold | model and extracted core | met |
| model_bandwidth | at least 1.5 MHz | 1.70 MHz | ss_hot | model | met |
| noise_1k (stretch) | at most 40 nV/rtHz | 40.8 nV/rtHz | ss_hot | extracted core | missed |
| gain_error (stretch) | within 0.3 % | -0.080 % | ff_hot | extracted core | met |
| gain_error_mismatch (stretch) | within 0.3 % | -0.188 % | ff_hot, 30 samples | extracted core | met |

The drawn core is also judged on its own by `signoff run signoff/furrow_core.toml`. It has no DRC errors, matches its schematic in LVS, and holds the phase margin after extraction at tt (68.1 deg), ss_hot (75.3 deg) and ff_cold (58.6 deg), with furrow_bias as a plain schematic. Everything still open is listed in signoff/pending, which `make test` prints at its end.

## Blocks

| Cell | Ports | Contents |
| --- | --- | --- |
| furrow_bias | vdd vss vbp | beta multiplier with K = 4, 3.5 kohm rppd R_bias, 25 uA a branch at tt, start-up that lets go near 1 uA of loop current |
| furrow_stage1 | vdd vss vbp inp inn n1 | 300 uA PMOS tail, 800 um by 2 um PMOS pair on its own well, 120 um by 4 um NMOS mirror |
| furrow_stage2 | vdd vss vbp n1 out | 900 uA PMOS source, 480 um by 1.25 um NMOS common source, C_c of 10.8 pF (two cmim) and R_z of 0.67 kohm |
| furrow_feedback | out fb ref vss | ten equal rppd units of 0.865 kohm, nine in R_f and one in R_g |
| furrow_core | vdd1 vdd2 vss vbp inp inn out | stage 1 on vdd1 and stage 2 on vdd2, drawn in layout/furrow_core.py |
| furrow_amp | vdd vss inp ref out | bias, core and feedback, with inn tied to fb |

The cells are hand-written SPICE in cells/, one block a file, and each device carries the reason for its size. The benches in benches/ are plain ngspice decks. Each drives the input through 1 kohm, loads the output with 10 pF, and prints its figures as `name = number`.

| Bench | What it measures |
| --- | --- |
| noise | input-referred noise at 1 kHz and 100 kHz, gain 10, noiseless source, with each device's share written for `make noise_breakdown` |
| open_loop | open-loop gain, loop closed at DC by 1 GH with 1 F holding inn at AC ground |
| unity_loop | phase margin and unity-gain frequency from a Tian probe at inn |
| closed_loop | bandwidth, DC gain error and the feedback network's resistance |
| offset | input offset in unity gain, one mismatch sample a run |
| startup | settle time of the bias, stage 1 and stage 2 currents after a 1 us supply ramp |
| supply | idle supply current at the end of a transient |
| swing | output error while the ideal output sweeps 0.4 to 2.6 V |
| model | a command bench (model/bench.py) that fills the Verilog-A model from block simulations at the corner, then runs closed_loop and noise on the model and on the transistors |

## Model

model/furrow_amp.va is a Verilog-A macromodel of the bias and core together, compiled by OpenVAF into build/model/furrow_amp.osdi by `make` and loaded through the configuration's [spice] osdi. It holds gm1 into ro1 and C1 at n1, gm6 into ro2 and C2 at the output, C_c in series with R_z between them, the input capacitance and an input-referred noise source with white and 1/f parts, with smooth limits on the stage currents and the output swing. The model bench measures every parameter at the corner it runs, from admittances of the core at 10 Hz and 1 MHz with the other nodes held at AC ground, .noise at 10 Hz, 1 kHz and 100 kHz, an overdriven operating point and a DC sweep of the output swing (model/extraction.py, tested on an ideal stand-in in tests/test_model.py). Its closed-loop bandwidth at gain 10 is 1.1 to 1.3 % under the transistors' at every corner.

## Layout

![furrow_core layout](doc/furrow_core_layout.png)

furrow_core is drawn by layout/furrow_core.py, one short KLayout script that places the kit's PCells (SG13_dev) and joins them with straight wires. `make` runs it into build/gds/furrow_core.gds, which is built and never committed, and `make layout_picture` draws the picture above from it. The core is 357 um by 123 um. From left to right it holds the input spines, stage 1, the n1 and bias spines with R_z beneath them, stage 2, the output spine and C_c.

| Device | Drawn as |
| --- | --- |
| M1, M2 (pair) | 8 units a side of 100 um by 2 um in four rows, ABBA and BAAB in alternate rows, with a shorted dummy at each row end, in their own n-well on tail |
| M3, M4 (mirror) | 5 units a side of 24 um by 4 um, interdigitated in one row |
| M5 (tail) | 12 bias units of 72 um by 1 um in one row, on the vdd1 well |
| M7 (output source) | 36 bias units of 72 um by 1 um in four rows, on the vdd2 well |
| M6 (common source) | 6 units of 80 um by 1.25 um in one row below M7, next to R_z |
| C_c | two cmim of 60 um by 60 um, their bottom plates abutted |
| R_z | one rppd strip of 4 um by 10 um under the n1 spines |

The script keeps every size in one table at its top, and the schematic keeps the same totals, which LVS compares after merging parallel units. Note that the kit's Magic rules count poly capacitance to the substrate or well over every gate as well as over field, at about 0.09 fF/um2. The extracted netlist therefore carries about 140 fF more from each input to the tail and about 50 fF more on n1 than the wiring alone, so the figures after extraction are slightly pessimistic.

## Use

The project needs `signoff`, the sign-off command that judges the design, together with ngspice, OpenVAF, KLayout, Magic, netgen and the IHP SG13G2 kit under $PDK_ROOT. These come with the machine image, since no package registry serves them. Only a run whose last line is SIGNOFF PASS is signed off. Today signoff/furrow_core.toml and signoff/furrow_amp.toml both end in SIGNOFF PASS. The stretch row noise_1k, which gates nothing, is missed and stays listed in signoff/pending with its best figure.

Two commands set up and check the IP. `bash .ci/run` installs the packages that the project uses and then runs `make test`, which runs in a prepared tree as well. `make test` builds the core's GDS and the compiled model, runs the project's own tests in tests/, where each bench deck and the model's extraction run on ideal stand-ins with known answers in place of the cells (tests/cases/), then signoff on every configuration in signoff/, and then prints signoff/pending. While designing, one bench runs at one corner with `signoff sim signoff/furrow_amp.toml BENCH --corner tt`, and `signoff extract signoff/furrow_core.toml furrow_core` checks a layout change in seconds.

A whole CI run on a clean clone of commit 9fe5e56 took 6 min 5 s on 8 cores. The spec check of furrow_amp took 256 s of it, for about 350 simulations of the extracted core, 300 of them mismatch samples for offset_sigma and gain_error_mismatch, and the model bench at the five corners. Its faults took 86 s, most of it the C_c fault, which rebuilds and extracts the core before it runs the model bench. The project's own tests take about a second.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and it must turn a passing item into a failing one.

| Fault | Configuration | What it plants | Caught by |
| --- | --- | --- | --- |
| startup_dead | furrow_amp | the start-up injection's gate wired to vss, so it never conducts | startup, at every corner. The bias stays dead for the whole 20 us at four corners and starts from leakage after 11.1 us at ff_hot |
| pair_unit_swapped | furrow_core | one unit of M1 drawn as M2 in every second row of the pair's centroid | lvs, which finds M1 at 600 um and M2 at 1000 um against 800 um each |
| cc_unit_oversized | furrow_amp | the C_c units sized for 1.0 fF/um2 in place of the cmim's 1.5 fF/um2, 74 um square instead of 60 um, in the layout and the schematic alike | model_bandwidth, which falls to 1.09 MHz at ss_hot and under 1.5 MHz at three corners |

## Sweeps outside CI

These make targets run sweeps and records that are too long or too wide for CI, and their results are committed in results/ with the target that made them.

| Target | What it runs | Result |
| --- | --- | --- |
| `make crossings` | noise, open_loop, unity_loop, closed_loop, startup, supply and swing at six crossed corners (ss with bcs passives and ff with wcs, each at -40 and 125 C, and ss_cold and ff_hot at 3.6 V), on the extracted core | Every binding row holds. The stretch row noise_1k is missed at ss_bcs_hot (41.3 nV/rtHz) |
| `make ramp_sweep` | startup with supply ramps of 0.1, 1, 10 and 100 us at the five corners, on the extracted core | The bias starts in every case. The currents settle within 0.92 us of the start of a 0.1 us ramp, 0.07 us after the end of a 10 us ramp, and before the end of a 100 us ramp |
| `make supply_corners` | supply at the five corners, on the extracted core, since the supply_current row binds at tt alone | 0.95 mA at ss_cold to 1.76 mA at ff_hot, 1.25 mA at tt |
| `make model_records` | the model bench at the five corners, then a noise spectrum from 0.1 Hz to 10 MHz and a 1 kHz sine at 2.2 V peak to peak on each filled model, with the transistors beside it (results/model_noise.txt, model_distortion.txt and zero_tracking.txt) | 7.86 uV rms input-referred over 0.1 Hz to 1 MHz at tt on the model (7.88 on the transistors). THD 0.0008 % on the model and 0.0013 % on the transistors at tt. gm6 R_z within 4.68 to 5.14 over the corners |
| `make noise_breakdown` | .noise with each device's contribution at ss_hot, 1 kHz and 100 kHz, on the schematic so that the devices keep their names | At 1 kHz the mirror gives two thirds of the noise power and the pair a third. At 100 kHz the pair gives 45 %, the mirror 33 % and R_g 20 % |

`make datasheet_plots` draws the datasheet's curves from `signoff sim` runs, and `make layout_picture` draws the core's layout.

## Documents

doc/datasheet.rst is the datasheet. doc/design_review.rst keeps the findings of the design review and the test or run that covers each. doc/failures.rst keeps each design failure met so far, with its cause and fix.
