* furrow_amp idle supply current
.include ../cells/furrow_amp.spice

* supply and input
VDD vdd 0 {vdd}
VIN in 0 1.0
VREF ref 0 1.0
RS in inp 1k

* amplifier with its load
XA vdd 0 inp ref out furrow_amp
CL out 0 10p

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 20u
let idd = abs(i(VDD))
meas tran idd_a find idd at=20u
let idd_ma = idd_a * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
