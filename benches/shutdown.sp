* furrow_amp supply and pin currents in power-down
.include ../cells/furrow_amp.spice
.param chop=0 fclk=500k
.csparam window={2 / fclk}
.csparam chop_mode={chop}
.csparam stop=20u

* supply, input and reference
* VPIN and VREF read the currents into inp and ref, positive into the pin.
VDD vdd 0 {vdd}
VIN in 0 1.0
RS in source 1k
VPIN source inp 0
VREF reference 0 1.0
VREFPIN reference ref 0

* mode pins, en falling after 1 us
* The run starts from the amplifier's running operating point, since with every stage off most
* inner nodes are held by leakage alone and the search for that point is unreliable. chop = 1 runs
* the chopper mode on a 500 kHz clock with 2 ns edges, so that the clock generator holds phase 1
* against a running clock. chop = 0 stops the clock in continuous mode.
VCLK clock_source 0 pulse(0 {chop * vdd} {0.5 / fclk} 2n 2n {0.5 / fclk - 2n} {1 / fclk})
VCHOP chop_source 0 {chop * vdd}
VEN enable_source 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.002u 0)
RCLK clock_source clk 1k
RCHOP chop_source chop 1k
REN enable_source en 1k

* amplifier with its load
XA vdd 0 inp ref out clk chop en furrow_amp
CL out 0 10p

* search for the operating point from the output's own level, which the feedback network holds
.nodeset v(out)=1.0

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10n $&stop

* A transient that stops early still leaves its vectors, so it withholds every figure.
let finished = time[length(time) - 1] gt (stop - 1e-12)
if finished < 0.5
  echo "transient stopped before 20 us"
end

* currents averaged over the last two clock periods
* A failed meas keeps its old value, so each starts from a value that no run can give, and a value
* left there withholds its figure.
let from = stop - window
let idd_average = 1
let inp_average = 1
let ref_average = 1
let out_average = -1
meas tran idd_average avg i(VDD) from=$&from to=$&stop
meas tran inp_average avg i(VPIN) from=$&from to=$&stop
meas tran ref_average avg i(VREFPIN) from=$&from to=$&stop
meas tran out_average avg v(out) from=$&from to=$&stop
let valid = finished * (idd_average lt 0.5) * (inp_average lt 0.5) * (ref_average lt 0.5) * (out_average gt -0.5)
if valid > 0.5
  let idd_ua = abs(idd_average) * 1e6
  let inp_na = inp_average * 1e9
  let ref_na = ref_average * 1e9
  let pin_ua = abs(inp_average) * 1e6
  if abs(ref_average) > abs(inp_average)
    let pin_ua = abs(ref_average) * 1e6
  end
  echo "idd_ua = $&idd_ua"
  echo "inp_na = $&inp_na"
  echo "ref_na = $&ref_na"
  echo "pin_ua = $&pin_ua"
  echo "out_v = $&out_average"
end
.endc
.end
