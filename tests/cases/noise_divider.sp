* Two-resistor divider for the noise breakdown tests. From the input, rtop's noise is
* sqrt(4kT rtop) and rbottom's is sqrt(4kT rbottom) rtop / rbottom. A flicker model on the
* bottom resistor, off unless flicker is set, gives that device a component of its own.
.param rtop=1k rbottom=4k flicker=0
VIN in 0 dc 1 ac 1
RTOP in out {rtop}
RBOTTOM out 0 rflicker r={rbottom}
.model rflicker r kf={flicker} af=2

.control
set num_threads=1
noise v(out) VIN dec 1 1e3 1e5 1
setplot noise1
set filetype=ascii
write noise_divider.raw all
.endc
.end
