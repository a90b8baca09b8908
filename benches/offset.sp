* furrow_amp input offset, unity gain at 1.0 V
.include ../cells/furrow_bias.spice
.include ../cells/furrow_clockgen.spice
.include ../cells/furrow_core.spice

* supply and input
VDD vdd 0 {vdd}
VIN in 0 1.0
RS in inp 1k

* continuous mode, with the clock stopped
VCLK clock_source 0 0
VCHOP chop_source 0 0
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
VEN enable_source 0 {vdd}
REN enable_source en 1k
XG vdd 0 clk chop pd p1 p2 furrow_clockgen

* amplifier in unity gain with its load
XB vdd 0 en vbp vcn vcp pd furrow_bias
XC vdd vdd 0 vbp vcn vcp pd inp out out p1 p2 furrow_core
CL out 0 10p

* search for the operating point from the output's own level
.nodeset v(out)=1.0
* start the search near the running bias and in phase 1, as furrow_amp does
.nodeset v(vbp)=2.4 v(p1)=3 v(p2)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vos_mv = (v(out) - v(in)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
