* furrow_amp bias start-up after a supply ramp
.include ../cells/furrow_bias.spice
.include ../cells/furrow_clockgen.spice
.include ../cells/furrow_core.spice
.include ../cells/furrow_feedback.spice

* supply ramp, with the full supply as the DC value for the reference operating point
.param ramp=1u chop=0 fclk=500k
.csparam ramp_time={ramp}
.csparam chop_mode={chop}
.csparam clock_period={1 / fclk}
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VBIAS vdd vddb 0
VSTAGE1 vdd vdd1 0
VSTAGE2 vdd vdd2 0

* input and reference
VIN in 0 1.0
VREF ref 0 1.0
RS in inp 1k

* mode pins
* chop = 1 runs the chopper mode on a 500 kHz clock from the start of the ramp, with chop rising
* with the supply. chop = 0 is continuous mode with the clock stopped. en rises with the supply.
VCLK clock_source 0 pulse(0 {chop * vdd} {0.5 / fclk} 2n 2n {0.5 / fclk - 2n} {1 / fclk})
VCHOP chop_source 0 dc {chop * vdd} pwl(0 0 {ramp} {chop * vdd})
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
VEN enable_source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
REN enable_source en 1k

* blocks as separate instances with the load
XB vddb 0 en vbp vcn vcp pd furrow_bias
XG vdd 0 clk chop pd p1 p2 furrow_clockgen
XC vdd1 vdd2 0 vbp vcn vcp pd inp fb out p1 p2 furrow_core
XF out fb ref 0 furrow_feedback
CL out 0 10p

* A weak pull of vbp towards vdd - 0.8 V steers the reference operating point to the running
* state, so that a bias that never starts in the transient still differs from it. At the running
* state it carries under 2 nA against the bias branch's 25 uA. It is opened before the ramp, whose
* operating point at 0 V then has nothing steering it: a nodeset there would fail its steps.
VSTEER vdd steer 0.8
RSTEER steer vbp 100meg

* The trapezoidal method keeps the chopper-mode ramp going at ff_wcs_cold, where gear stopped with
* "timestep too small" at inp as a clock edge began.
.option method=trap reltol=1e-4
.control
set num_threads=1

* reference currents at full supply
op
let bias_op = i(VBIAS)
let stage1_op = i(VSTAGE1)
let stage2_op = i(VSTAGE2)
set bias_op = "$&bias_op"
set stage1_op = "$&stage1_op"
set stage2_op = "$&stage2_op"

* ramp from 0 V
* ngspice starts a transient from the DC value of a PWL source, so we clear them after the op.
alter VDD dc=0
alter VCHOP dc=0
alter VEN dc=0
alter RSTEER 1e15
* Chopper mode runs 8 us after the ramp, 3 us past its row's 5 us, since its clock edges make every
* time point dearer.
let stop = ramp_time + 19e-6
if chop_mode > 0
  let stop = ramp_time + 8e-6
end
tran 10n $&stop 0 20n
let supply_at_start = v(vdd)[0]
echo "supply_at_start = $&supply_at_start"
let bias = i(VBIAS)
let stage1 = i(VSTAGE1)
let stage2 = i(VSTAGE2)
let moment = time

* In chopper mode every clock edge kicks the stage currents for a few nanoseconds, so there we
* judge them averaged over one clock period, each average placed at its window's centre.
if chop_mode > 0
  linearize i(VBIAS) i(VSTAGE1) i(VSTAGE2)
  let last = length(time) - 1
  let steps = floor(clock_period / (time[1] - time[0]) + 0.5)
  let span = last - steps
  let area = integ(i(VBIAS))
  let bias = (area[$&steps, $&last] - area[0, $&span]) / clock_period
  let area = integ(i(VSTAGE1))
  let stage1 = (area[$&steps, $&last] - area[0, $&span]) / clock_period
  let area = integ(i(VSTAGE2))
  let stage2 = (area[$&steps, $&last] - area[0, $&span]) / clock_period
  let moment = time[0, $&span] + clock_period / 2
end
let last = length(moment) - 1
let bias_final = bias[last]
let stage1_final = stage1[last]
let stage2_final = stage2[last]

* A final current away from the operating point means a bias that never started.
let dead = (abs(bias_final / $bias_op - 1) gt 0.01) + (abs(stage1_final / $stage1_op - 1) gt 0.01) + (abs(stage2_final / $stage2_op - 1) gt 0.01)

* last time any current is outside 1% of its final value
let outside = (abs(bias / bias_final - 1) gt 0.01) + (abs(stage1 / stage1_final - 1) gt 0.01) + (abs(stage2 / stage2_final - 1) gt 0.01)
let late = vecmax(moment * (outside gt 0))
if dead > 0
  let settle_us = moment[last] * 1e6
else
  let settle_us = late * 1e6
end
echo "settle_us = $&settle_us"

* currents for the datasheet
set filetype=ascii
write startup.raw i(VBIAS) i(VSTAGE1) i(VSTAGE2)
.endc
.end
