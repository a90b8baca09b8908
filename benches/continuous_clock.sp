* furrow_amp in continuous mode, with the clock stopped and running
.include ../cells/furrow_amp.spice
.param fclk=500k
.csparam period={1 / fclk}

* supply and input
VDD vdd 0 {vdd}
VIN in 0 1.0
VREF ref 0 1.0
RS in inp 1k

* continuous mode, with the clock's source running at 500 kHz from 1 us
VCLK clock_source 0 pulse(0 {vdd} {0.5 / fclk} 2n 2n {0.5 / fclk - 2n} {1 / fclk})
VCHOP chop_source 0 0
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

* clock stopped: the operating point, where the pulse sits at its first value
op

* clock running for ten periods
let stop = 0.5 * period + 10 * period
tran 2n $&stop 0 10n
let change = v(out) - op1.v(out)
let change_uv = vecmax(abs(change)) * 1e6
let to = 10.5 * period
let from = to - 8 * period
meas tran change_average avg change from=$&from to=$&to
let change_average_uv = change_average * 1e6
echo "change_uv = $&change_uv"
echo "change_average_uv = $&change_average_uv"
.endc
.end
