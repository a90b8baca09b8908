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

The figures below come from `signoff run signoff/furrow_amp.toml`, the run that CI makes, on the schematic with estimated wire loads. The core is not drawn yet, so no figure comes from an extracted layout, and none comes from the model. Each figure is the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), and over both input common modes where the row asks for them.

| Row | Limit | Worst | Corner | Source | Status |
| --- | --- | --- | --- | --- | --- |
| noise_100k | at most 12 nV/rtHz | 9.32 nV/rtHz | ss_hot | schematic | met |
| open_loop_gain | at least 80 dB | 87.3 dB | ff_hot, vcm = 0.8 V | schematic | met |
| phase_margin | at least 55 deg | 60.3 deg | ff_cold, vcm = 0.8 V | schematic | met |
| bandwidth | at least 1.5 MHz | 1.71 MHz | ss_hot | schematic | met |
| offset_sigma | at most 2 mV | 0.53 mV | ff_hot, 30 samples | schematic | met |
| startup | at most 5 us | 1.64 us | ss_hot | schematic | met |
| supply_current | at most 1.5 mA | 1.15 mA | tt | schematic | met |
| function_typical | at most 1 % | 0.35 % | tt | schematic | met |
| function | at most 1 % | 0.48 % | ff_hot | schematic | met |
| model_agreement | within 15 % | none | | | open, no model yet |
| model_bandwidth | at least 1.5 MHz | none | | | open, no model yet |
| noise_1k (stretch) | at most 40 nV/rtHz | 41.6 nV/rtHz | ss_hot | schematic | missed |
| gain_error (stretch) | within 0.3 % | -0.080 % | ff_hot | schematic | met |
| gain_error_mismatch (stretch) | within 0.3 % | -0.247 % | ff_hot, 30 samples | schematic | met |

The binding rows hold after extraction in the specification, so a row met here is met on the schematic only. Everything still open is listed in signoff/pending, which `make test` prints at its end.

## Blocks

| Cell | Ports | Contents |
| --- | --- | --- |
| furrow_bias | vdd vss vbp | beta multiplier with K = 4, 3.5 kohm rppd R_bias, 25 uA a branch at tt, start-up that lets go near 1 uA of loop current |
| furrow_stage1 | vdd vss vbp inp inn n1 | 300 uA PMOS tail, 800 um by 2 um PMOS pair on its own well, 96 um by 4 um NMOS mirror |
| furrow_stage2 | vdd vss vbp n1 out | 800 uA PMOS source, 480 um by 1.25 um NMOS common source, C_c of 10.8 pF (two cmim) and R_z of 0.67 kohm |
| furrow_feedback | out fb ref vss | ten equal rppd units of 0.865 kohm, nine in R_f and one in R_g |
| furrow_core | vdd1 vdd2 vss vbp inp inn out | stage 1 on vdd1 and stage 2 on vdd2, the unit that will be laid out |
| furrow_amp | vdd vss inp ref out | bias, core and feedback, with inn tied to fb |

The cells are hand-written SPICE in cells/, one block a file, and each device carries the reason for its size. The benches in benches/ are plain ngspice decks. Each drives the input through 1 kohm, loads the output with 10 pF, and prints its figures as `name = number`.

| Bench | What it measures |
| --- | --- |
| noise | input-referred noise at 1 kHz and 100 kHz, gain 10, noiseless source |
| open_loop | open-loop gain, loop closed at DC by 1 GH with 1 F holding inn at AC ground |
| unity_loop | phase margin and unity-gain frequency from a Tian probe at inn |
| closed_loop | bandwidth, DC gain error and the feedback network's resistance |
| offset | input offset in unity gain, one mismatch sample a run |
| startup | settle time of the bias, stage 1 and stage 2 currents after a 1 us supply ramp |
| supply | idle supply current at the end of a transient |
| swing | output error while the ideal output sweeps 0.4 to 2.6 V |

## Use

The project needs `signoff`, the sign-off command that judges the design, together with ngspice and the IHP SG13G2 kit under $PDK_ROOT. These come with the machine image, since no package registry serves them. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because the model and the layout are still to come.

Two commands set up and check the IP. `bash .ci/run` installs the packages that the project uses and then runs `make test`, which runs in a prepared tree as well. `make test` first runs the project's own tests in tests/, where each bench deck runs on ideal stand-ins with known answers in place of the cells (tests/cases/), then signoff on every configuration in signoff/, and then prints signoff/pending. While designing, one bench runs at one corner with `signoff sim signoff/furrow_amp.toml BENCH --corner tt`.

A whole CI run on a clean clone took 30 s on 8 cores, most of it in the 300 mismatch samples of offset_sigma and gain_error_mismatch. The project's own tests take under a second.

## Sweeps outside CI

Two make targets run sweeps that are too long or too wide for CI, and their results are committed in results/ with the target that made them. Both are on the schematic.

| Target | What it runs | Result |
| --- | --- | --- |
| `make crossings` | noise, open_loop, unity_loop, closed_loop, startup, supply and swing at six crossed corners (ss with bcs passives and ff with wcs, each at -40 and 125 C, and ss_cold and ff_hot at 3.6 V) | Every binding row holds. The stretch row noise_1k is missed at ss_bcs_hot (42.0 nV/rtHz) |
| `make ramp_sweep` | startup with supply ramps of 0.1, 1, 10 and 100 us at the five corners | The bias starts in every case. The currents settle within 1.0 us of the start of a 0.1 us ramp, 0.12 us after the end of a 10 us ramp, and before the end of a 100 us ramp |

## Documents

doc/design_review.rst keeps the findings of the design review and the test or run that covers each. doc/failures.rst keeps each design failure met so far, with its cause and fix.
