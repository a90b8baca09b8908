* furrow_amp idle supply current
.include ../cells/furrow_amp.spice
.param chop=0 fclk=500k
.csparam window={2 / fclk}
.csparam chop_mode={chop}

* supply and input
VDD vdd 0 {vdd}
VIN in 0 1.0
VREF ref 0 1.0
RS in inp 1k

* mode pins
* chop = 1 runs the chopper mode on a 500 kHz clock with 2 ns edges. chop = 0 is continuous mode
* with the clock stopped.
VCLK clock_source 0 pulse(0 {chop * vdd} {0.5 / fclk} 2n 2n {0.5 / fclk - 2n} {1 / fclk})
VCHOP chop_source 0 {chop * vdd}
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
VEN enable_source 0 {vdd}
REN enable_source en 1k

* amplifier with its load
XA vdd 0 inp ref out clk chop en furrow_amp
CL out 0 10p

* search for the operating point from the output's own level
.nodeset v(out)=1.0

.option method=gear reltol=1e-4
.control
set num_threads=1

* Chopper mode starts from its first phase's operating point and needs only a few periods, while
* continuous mode keeps the 20 us run.
let stop = 20u - chop_mode * 8u
tran 10n $&stop

* average over the last two clock periods, which is the idle current in continuous mode
let idd = abs(i(VDD))
let from = stop - window
meas tran idd_a avg idd from=$&from to=$&stop
let idd_ma = idd_a * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
