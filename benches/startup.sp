* furrow_amp bias start-up after a supply ramp
.include ../cells/furrow_bias.spice
.include ../cells/furrow_core.spice
.include ../cells/furrow_feedback.spice

* supply ramp, with the full supply as the DC value for the reference operating point
.param ramp=1u
.csparam ramp_time={ramp}
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VBIAS vdd vddb 0
VSTAGE1 vdd vdd1 0
VSTAGE2 vdd vdd2 0

* input and reference
VIN in 0 1.0
VREF ref 0 1.0
RS in inp 1k

* blocks as separate instances with the load
XB vddb 0 vbp furrow_bias
XC vdd1 vdd2 0 vbp inp fb out furrow_core
XF out fb ref 0 furrow_feedback
CL out 0 10p

* The nodeset steers the reference operating point to the running state, so that a bias that
* never starts in the transient still differs from it.
.nodeset v(vbp)={vdd-0.8}

.option method=gear reltol=1e-4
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
* ngspice starts a transient from the DC value of a PWL source, so we clear it after the op.
alter VDD dc=0
let stop = ramp_time + 19e-6
tran 10n $&stop 0 20n
let supply_at_start = v(vdd)[0]
echo "supply_at_start = $&supply_at_start"
let last = length(time) - 1
let bias_final = i(VBIAS)[last]
let stage1_final = i(VSTAGE1)[last]
let stage2_final = i(VSTAGE2)[last]

* A final current away from the operating point means a bias that never started.
let dead = (abs(bias_final / $bias_op - 1) gt 0.01) + (abs(stage1_final / $stage1_op - 1) gt 0.01) + (abs(stage2_final / $stage2_op - 1) gt 0.01)

* last time any current is outside 1% of its final value
let outside = (abs(i(VBIAS) / bias_final - 1) gt 0.01) + (abs(i(VSTAGE1) / stage1_final - 1) gt 0.01) + (abs(i(VSTAGE2) / stage2_final - 1) gt 0.01)
let late = vecmax(time * (outside gt 0))
if dead > 0
  let settle_us = time[last] * 1e6
else
  let settle_us = late * 1e6
end
echo "settle_us = $&settle_us"

* currents for the datasheet
set filetype=ascii
write startup.raw i(VBIAS) i(VSTAGE1) i(VSTAGE2)
.endc
.end
