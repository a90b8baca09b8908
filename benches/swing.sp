* furrow_amp output swing at gain 10
.include ../cells/furrow_amp.spice

* supply and input
* The triangle moves the ideal output from 0.4 V to 2.6 V and back.
VDD vdd 0 {vdd}
VIN in 0 pwl(0 0.94 50u 1.16 100u 0.94)
VREF ref 0 1.0
RS in inp 1k

* continuous mode, with the clock stopped
VCLK clock_source 0 0
VCHOP chop_source 0 0
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
VEN enable_source 0 {vdd}
REN enable_source en 1k

* amplifier with its load
XA vdd 0 inp ref out clk chop en furrow_amp
CL out 0 10p

* search for the operating point from the output's own level
.nodeset v(out)=0.4

.option method=gear reltol=1e-4
.control
set num_threads=1
* The triangle is slow, so a 100 ns step limit resolves it. A 20 ns limit gave the same error to
* six digits at tt, ss_hot and ff_hot in three times the time.
tran 20n 100u 0 100n
let ideal = 1.0 + 10 * (v(in) - 1.0)
let error = abs(v(out) - ideal)
let error_pct = vecmax(error) / 2.2 * 100
echo "error_pct = $&error_pct"
.endc
.end
