* furrow_amp input current in chopper mode, gain 10 at 1.0 V
.include ../cells/furrow_amp.spice
.param fclk=500k rs=1k cs=0 settle=0 average=1
.csparam period={1 / fclk}
.csparam first={0.1 / fclk}
.csparam settle={settle}
.csparam average={average}

* supply, and the source with its capacitance on inp
* VPIN reads the current from the source into inp, positive into the pin.
VDD vdd 0 {vdd}
VIN in 0 1.0
VREF ref 0 1.0
RS in source {rs}
CS source 0 {cs}
VPIN source inp 0

* chopper mode with 2 ns edges, the first after a tenth of a period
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
save v(inp) v(out) i(VPIN)

* The first whole period from the first edge reads within 0.1 nA of the fourth, at tt and ff_cold
* and with 100 pF on inp, so by default the average starts at the first edge.
let from = first + settle * period
let to = from + average * period
tran 1n $&to 0 5n

* A transient that stops early still leaves its vectors, so it withholds every figure.
let finished = time[length(time) - 1] gt (to - 1e-12)
if finished < 0.5
  echo "transient stopped before $&to s"
end

* input current averaged over whole periods
* A failed meas keeps its old value, so each starts from a value that no run can give, and a value
* left there withholds its figure.
let pin_average = 1
meas tran pin_average avg i(VPIN) from=$&from to=$&to
if finished * (pin_average < 0.5) > 0.5
  let iin_na = pin_average * 1e9
  echo "iin_na = $&iin_na"
end

* spikes at inp and out over the last period, peak to peak
* Their width is the time that the node spends more than a tenth of its peak to peak away from
* its average, taken as a share of each of the period's two edges.
let last_from = to - period
let steps = length(time) - 1
let dt = time[1,$&steps] - time[0,$&steps - 1]
let window = (time ge last_from) * (time le to)

* spike at inp
let high = -1e3
let low = 1e3
let level = 1e3
meas tran high max v(inp) from=$&last_from to=$&to
meas tran low min v(inp) from=$&last_from to=$&to
meas tran level avg v(inp) from=$&last_from to=$&to
if finished * (high > -1e3) * (low < 1e3) * (level < 1e3) > 0.5
  let spike = high - low
  let outside = abs(v(inp) - level) gt (0.1 * spike)
  let held = outside[0,$&steps - 1] * window[0,$&steps - 1]
  let inp_spike_mv = spike * 1e3
  let inp_spike_ns = mean(held * dt) * length(dt) / 2 * 1e9
  echo "inp_spike_mv = $&inp_spike_mv"
  echo "inp_spike_ns = $&inp_spike_ns"
end

* spike at out
let high = -1e3
let low = 1e3
let level = 1e3
meas tran high max v(out) from=$&last_from to=$&to
meas tran low min v(out) from=$&last_from to=$&to
meas tran level avg v(out) from=$&last_from to=$&to
if finished * (high > -1e3) * (low < 1e3) * (level < 1e3) > 0.5
  let spike = high - low
  let outside = abs(v(out) - level) gt (0.1 * spike)
  let held = outside[0,$&steps - 1] * window[0,$&steps - 1]
  let out_spike_mv = spike * 1e3
  let out_spike_ns = mean(held * dt) * length(dt) / 2 * 1e9
  echo "out_spike_mv = $&out_spike_mv"
  echo "out_spike_ns = $&out_spike_ns"
end
.endc
.end
