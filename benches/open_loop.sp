* furrow_amp open-loop gain
.include ../cells/furrow_bias.spice
.include ../cells/furrow_clockgen.spice
.include ../cells/furrow_core.spice
.param vcm=1.0

* supply and input
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
VIN in cm dc 0 ac 1
RS in inp 1k

* continuous mode, with the clock stopped
VCLK clock_source 0 0
VCHOP chop_source 0 0
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
VEN enable_source 0 {vdd}
REN enable_source en 1k
XG vdd 0 clk chop pd p1 p2 furrow_clockgen

* amplifier with its load
XB vdd 0 en vbp vcn vcp pd furrow_bias
XC vdd vdd 0 vbp vcn vcp pd inp inn out p1 p2 furrow_core
CL out 0 10p

* search for the operating point from the output's own level
.nodeset v(out)={vcm}
* start the search near the running bias and in phase 1, as furrow_amp does
.nodeset v(vbp)=2.4 v(p1)=3 v(p2)=0

* The inductor closes the loop at DC only, and the capacitor holds inn at AC ground so that the
* low-frequency reading is the open-loop gain and not the closed-loop one.
LF out inn 1G
CF inn cm 1

.option method=gear reltol=1e-4
.control
set num_threads=1

* V(g) - V(n1) at the operating point, the chopper mode's drain-voltage error
op
let g_to_n1_mv = (v(xc.x1.g) - v(xc.n1)) * 1e3
echo "g_to_n1_mv = $&g_to_n1_mv"

ac dec 10 0.01 1e9
let gain = vdb(out) - vdb(inp)
meas ac gain_db find gain at=0.1
meas ac f3db_hz when gain=gain_db-3

* curves for the datasheet
let phase_deg = 180 / pi * cph(v(out) / v(inp))
set filetype=ascii
write open_loop.raw gain phase_deg
.endc
.end
