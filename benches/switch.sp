* furrow_amp input chopper switch, on-resistance and thermal noise in a static phase
.include ../cells/furrow_clockgen.spice
.include ../cells/furrow_input_chopper.spice
.param vcm=1.0

* supply and inputs
VDD vdd 0 {vdd}
VCM cm 0 dc {vcm} ac 1
RSP cm inp 1k
RSN cm inn 1k

* phase 1 held static, chop and clk low
VCLK clock_source 0 0
VCHOP chop_source 0 0
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
* The bias that drives pd is left out, so pd is held low through 1 kohm as its inverter would.
VPD pd_source 0 0
RPD pd_source pd 1k
XG vdd 0 clk chop pd p1 p2 furrow_clockgen
* start the search in phase 1, as furrow_amp does
.nodeset v(p1)=3 v(p2)=0

* input chopper as XCH1 in furrow_stage1
* The pair's gates draw no current at DC or at 10 kHz, so we leave them out.
XCH1 inp inn gate_right gate_left p1 p2 vdd 0 furrow_input_chopper

* test current from inp through the switch to M2's gate
ITEST 0 gate_right dc 0

* circuit temperature in kelvin, for 4kT
BKELVIN kelvin 0 V = temper + 273.15

.option method=gear reltol=1e-4
.control
set num_threads=1

* on-resistance from a symmetric step of the test current
* The drop is under 1 mV, so we tighten the tolerances for the sweep. At reltol=1e-4 the switch
* reads 0.6 % low.
option reltol=1e-6 vntol=1e-9
dc ITEST -10u 10u 10u
let drop = v(gate_right) - v(inp)
let ch1_ohm = (drop[2] - drop[0]) / 20e-6
echo "ch1_ohm = $&ch1_ohm"

* thermal noise across the switch at 10 kHz
* No DC current flows, so the switch has no flicker noise, and the test current source is silent,
* so the noise across the switch is its own.
op
noise v(gate_right, inp) VCM dec 1 1e4 1e5
setplot noise1
let noise_ratio = onoise_spectrum[0] / sqrt(4 * 1.380649e-23 * op1.kelvin * dc1.ch1_ohm)
echo "noise_ratio = $&noise_ratio"
.endc
.end
