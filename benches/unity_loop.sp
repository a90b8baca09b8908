* furrow_amp unity-gain loop, Tian probe at inn
.include ../cells/furrow_bias.spice
.include ../cells/furrow_clockgen.spice
.include ../cells/furrow_core.spice
.param vcm=1.0 phase=1

* supply and input
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
RS cm inp 1k

* static phase
* chop and clk low hold phase 1, which is also continuous mode, and both high hold phase 2.
VCLK clock_source 0 {(phase - 1) * vdd}
VCHOP chop_source 0 {(phase - 1) * vdd}
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
VEN enable_source 0 {vdd}
REN enable_source en 1k
XG vdd 0 clk chop pd p1 p2 furrow_clockgen

* amplifier with its load
XB vdd 0 en vbp vcn vcp pd furrow_bias
XC vdd vdd 0 vbp vcn vcp pd inp inn out p1 p2 furrow_core
CL out 0 10p

* search for the operating point from the loop's own level
* The search from zero can stall at ff_cold with the chopper's switches in the loop.
.nodeset v(out)={vcm} v(inn)={vcm}
* start the search near the running bias and in phase 1, as furrow_amp does
.nodeset v(vbp)=2.4 v(p1)=3 v(p2)=0

* loop break
VPROBE out inn dc 0 ac 0
IPROBE 0 out dc 0 ac 0

.option method=gear reltol=1e-4
.control
set num_threads=1
alter VPROBE acmag=1
ac dec 20 1e3 1e9
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 20 1e3 1e9

* Tian's return ratio from the voltage (ac1) and current (ac2) injections
let v1 = ac1.v(out)
let i1 = ac1.i(VPROBE)
let v2 = ac2.v(out)
let i2 = ac2.i(VPROBE)
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loopdb = db(loop)
let loopdeg = 180 / pi * cph(loop)
settype decibel loopdb
meas ac ugf when loopdb=0
meas ac phase find loopdeg when loopdb=0
let pm_deg = 180 + phase
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
