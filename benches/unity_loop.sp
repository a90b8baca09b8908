* furrow_amp unity-gain loop, Tian probe at inn
.include ../cells/furrow_bias.spice
.include ../cells/furrow_core.spice
.param vcm=1.0

* supply and input
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
RS cm inp 1k

* amplifier with its load
XB vdd 0 vbp furrow_bias
XC vdd vdd 0 vbp inp inn out furrow_core
CL out 0 10p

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
