* furrow_amp closed-loop DC gain at gain 10 in a static chopper phase
.include ../cells/furrow_amp.spice
.param phase=1

* supply and input
VDD vdd 0 {vdd}
VIN in 0 1.0
VREF ref 0 1.0
RS in inp 1k

* chopper mode held in one phase, clk low for phase 1 and high for phase 2
VCLK clock_source 0 {(phase - 1) * vdd}
VCHOP chop_source 0 {vdd}
VEN enable_source 0 {vdd}
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
REN enable_source en 1k

* amplifier with its load
XA vdd 0 inp ref out clk chop en furrow_amp
CL out 0 10p

* search from the first point of the sweep, where the output sits at 0.6 V
.nodeset v(out)=0.6 v(inp)=0.96

.option method=gear reltol=1e-4
.control
set num_threads=1

* DC gain over 40 mV either side of 1.0 V, from the two operating points
dc VIN 0.96 1.04 0.08
let gain = (v(out)[1] - v(out)[0]) / 0.08
let gain_error_pct = (gain / 10 - 1) * 100
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
