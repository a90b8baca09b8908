* furrow_amp output swing at gain 10 in chopper mode
.include ../cells/furrow_amp.spice
.param fclk=500k half=1
.csparam period={1 / fclk}
.csparam first={0.5 / fclk}

* supply and input
* The ideal output rests at 0.4 V and ramps to 2.6 V in 20 us in the first half, and rests at 2.6 V
* and ramps down in the second. Each half is a run of its own, so that the two run side by side,
* and each rest holds a whole clock period, so that the averages reach both ends.
.param start={half == 1 ? 0.94 : 1.16} finish={half == 1 ? 1.16 : 0.94}
VDD vdd 0 {vdd}
VIN in 0 pwl(0 {start} 3u {start} 23u {finish})
VREF ref 0 1.0
RS in inp 1k

* chopper mode on a 500 kHz clock with 2 ns edges
VCLK clock_source 0 pulse(0 {vdd} {0.5 / fclk} 2n 2n {0.5 / fclk - 2n} {1 / fclk})
VCHOP chop_source 0 {vdd}
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
VEN enable_source 0 {vdd}
REN enable_source en 1k

* amplifier with its load
XA vdd 0 inp ref out clk chop en furrow_amp
CL out 0 10p

* search for the operating point from the output's own level
.nodeset v(out)={1.0 + 10 * (start - 1.0)}

* A gmin ten times the default and the trapezoidal method keep the run going at ff_cold, where it
* stopped with "timestep too small" at inp as a clock edge began. With CH1's dummies, gear stopped
* there with gmin at 1e-11 and at 1e-10 alike, in one half or the other. The gmin adds 10 pA a volt
* at most. The truncation tolerance is cut from 7 to 1, because on the schematic at ff_cold the run
* still stopped the same way 0.6 ns into the first clock edge, and at 2 and 4 it stopped in one half.
.option method=trap reltol=1e-4 gmin=1e-11 trtol=1
.control
set num_threads=1
* Between the clock's edges the circuit moves slowly, so a 40 ns step limit is enough there.
tran 20n 23u 0 40n
let ideal = 1.0 + 10 * (v(in) - 1.0)
let area = integ(v(out) - ideal)

* error averaged over each whole clock period, from the first rising edge
let windows = floor((23u - first) / period)
let worst = 0
let j = 0
while j < windows
  let from = first + j * period
  let to = from + period
  meas tran area_from find area at=$&from
  meas tran area_to find area at=$&to
  let error = abs(area_to - area_from) / period
  if error > worst
    let worst = error
  end
  let j = j + 1
end
let error_pct = worst / 2.2 * 100
echo "error_pct = $&error_pct"
.endc
.end
