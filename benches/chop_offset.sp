* furrow_amp input offset in chopper mode, gain 10 at 1.0 V
.include ../cells/furrow_amp.spice
.param fclk=500k
.csparam period={1 / fclk}
.csparam first={0.1 / fclk}

* supply and input
VDD vdd 0 {vdd}
VIN in 0 1.0
VREF ref 0 1.0
RS in inp 1k

* chopper mode on a 500 kHz clock with 2 ns edges, the first after 0.2 us
VCLK clock_source 0 pulse(0 {vdd} {0.1 / fclk} 2n 2n {0.5 / fclk - 2n} {1 / fclk})
VCHOP chop_source 0 {vdd}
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

* two periods to settle, then one to average
let from = first + 2 * period
let to = from + period
tran 2n $&to 0 10n

* offset at the input, from the output averaged over whole periods
meas tran out_average avg v(out) from=$&from to=$&to
let vos_uv = (out_average - 1.0) / 10 * 1e6
echo "vos_uv = $&vos_uv"

* ripple over the last period
let last_from = to - period
meas tran out_high max v(out) from=$&last_from to=$&to
meas tran out_low min v(out) from=$&last_from to=$&to
let ripple_mv = (out_high - out_low) * 1e3
echo "ripple_mv = $&ripple_mv"
.endc
.end
