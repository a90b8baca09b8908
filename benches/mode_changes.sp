* furrow_amp through power-down and mode changes in chopper mode
.include ../cells/furrow_amp.spice
.param case=1 fclk=500k
.csparam period={1 / fclk}
.csparam level=1.0

* mode changes by case, each edge 2 ns
* 1 to 3: en low for 20 ns, 1 us and 10 us while chopping
* 4: chop low and high again while en is low
* 5: en rising with chop high and the clock running, after the supply has ramped up with en low
.param off_at={case == 5 ? 0 : 10u}
.param off_for={case == 1 ? 20n : case == 2 ? 1u : case == 3 ? 10u : case == 4 ? 6u : 11u}
.param on_at={off_at + off_for}
* Case 5 starts from 0 V, and the others from the running operating point.
.param start={case == 5 ? 0 : vdd}
.csparam stop={off_at + off_for + 12u}
VEN enable_source 0 dc {start} pwl(0 {start} {max(off_at, 1n)} {start} {max(off_at, 1n) + 2n} 0 {on_at} 0 {on_at + 2n} {vdd})
VCHOP chop_source 0 dc {start} pwl(0 {start} 1u {vdd} 12u {vdd} 12.002u {case == 4 ? 0 : vdd} 14u {case == 4 ? 0 : vdd} 14.002u {vdd})

* supply and input, the ideal output at 2.0 V
VDD vdd 0 dc {start} pwl(0 {start} 1u {vdd})
VIN in 0 1.1
VREF ref 0 1.0
RS in inp 1k

* clock at 500 kHz with 2 ns edges, and the mode pins
VCLK clock_source 0 pulse(0 {vdd} {0.5 / fclk} 2n 2n {0.5 / fclk - 2n} {1 / fclk})
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
REN enable_source en 1k

* amplifier with its load
XA vdd 0 inp ref out clk chop en furrow_amp
CL out 0 10p

* search for the operating point from the output's own level
.nodeset v(out)={case == 5 ? 0 : 2.0}

.option method=trap reltol=1e-4
.control
set num_threads=1
tran 2n $&stop 0 10n

* A transient that stops early still leaves its vectors, so it withholds every figure.
let finished = time[length(time) - 1] gt (stop - 1e-12)
if finished < 0.5
  echo "transient stopped before $&stop s"
end

* the higher of the two phases' lower levels, over the whole run
* The phases overlap where both sit above the level at which a switch starts to conduct.
let lower = v(xa.p1) - (v(xa.p1) - v(xa.p2)) * (v(xa.p1) gt v(xa.p2))
let both_high_v = vecmax(lower)

* output error at the end, averaged over the last whole clock period
let from = stop - period
let out_average = -1
meas tran out_average avg v(out) from=$&from to=$&stop
if finished * (out_average gt -0.5) > 0.5
  let error_pct = abs(out_average - 2.0) / 2.2 * 100
  echo "both_high_v = $&both_high_v"
  echo "error_pct = $&error_pct"
end
.endc
.end
