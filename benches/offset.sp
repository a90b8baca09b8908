* furrow_amp input offset, unity gain at 1.0 V
.include ../cells/furrow_bias.spice
.include ../cells/furrow_core.spice

* supply and input
VDD vdd 0 {vdd}
VIN in 0 1.0
RS in inp 1k

* amplifier in unity gain with its load
XB vdd 0 vbp furrow_bias
XC vdd vdd 0 vbp inp out out furrow_core
CL out 0 10p

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vos_mv = (v(out) - v(in)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
