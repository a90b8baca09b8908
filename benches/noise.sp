* furrow_amp input-referred noise at gain 10
.include ../cells/furrow_amp.spice

* supply and input
VDD vdd 0 {vdd}
VIN in 0 dc 1.0 ac 1
VREF ref 0 1.0

* The source resistor is kept noiseless, as the specification counts it.
RS in inp 1k noisy=0

* continuous mode, with the clock stopped
* The mode pins' source resistors belong to the chip around the IP, so they are kept noiseless.
VCLK clock_source 0 0
VCHOP chop_source 0 0
RCLK clock_source clk 1k noisy=0
RCHOP chop_source chop 1k noisy=0
VEN enable_source 0 {vdd}
REN enable_source en 1k noisy=0

* amplifier with its load
XA vdd 0 inp ref out clk chop en furrow_amp
CL out 0 10p

* search for the operating point from the output's own level
.nodeset v(out)=1.0

.option method=gear reltol=1e-4
.control
set num_threads=1
* One point a decade lands exactly on 1 kHz and 100 kHz, because meas does not read noise plots.
* The last argument asks for each device's share at every point, which make noise_breakdown reads.
noise v(out) VIN dec 1 1e3 1e5 1
setplot noise1
set filetype=ascii
write noise.raw all
let vn_1k = inoise_spectrum[0] * 1e9
let vn_100k = inoise_spectrum[2] * 1e9
print frequency
echo "vn_1k = $&vn_1k"
echo "vn_100k = $&vn_100k"

* spectrum for the datasheet
* It runs after the figures above so that none of them moves; its spectral plot is noise3.
noise v(out) VIN dec 10 1 1e7
setplot noise3
write noise_spectrum.raw inoise_spectrum
.endc
.end
