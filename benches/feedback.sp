* furrow_feedback alone: total resistance from out to ref, and R_f / R_g
.include ../cells/furrow_feedback.spice

* out 0.7 V under the corner's supply (2.6 V at 3.3 V) and ref at the amplifier's 1.0 V. The network
* has no supply, but signoff wants every deck to follow the corner's vdd, and the total does not depend
* on the level (out at 2.0 to 2.9 V gave the same figure to five digits at tt, ss_hot and ff_cold). fb
* is left unloaded, since the amplifier's input draws no current from it at DC.
.param vout={vdd - 0.7} vref=1.0
VOUT out 0 {vout}
VREF ref 0 {vref}
XF out fb ref 0 furrow_feedback

.control
set num_threads=1
op

* the total from the current that the network draws from out
let total_kohm = (v(out) - v(ref)) / abs(i(VOUT)) / 1e3
echo "total_kohm = $&total_kohm"

* R_f / R_g from the divider's tap
let ratio = (v(out) - v(fb)) / (v(fb) - v(ref))
echo "ratio = $&ratio"
.endc
.end
