* furrow_amp gain-of-ten feedback network
.subckt furrow_feedback out fb ref vss

* R_f, nine units of 0.865 kohm
* The unit is 10 um wide and 3.3 squares long. Its 8.65 kohm total rises 12% at wcs and 125 C and
* stays under 10 kohm there. The large area holds the R_f to R_g ratio, and so the gain, to under
* 0.1% sigma.
XRF1 out f1 vss rppd w=10u l=33u
XRF2 f1 f2 vss rppd w=10u l=33u
XRF3 f2 f3 vss rppd w=10u l=33u
XRF4 f3 f4 vss rppd w=10u l=33u
XRF5 f4 f5 vss rppd w=10u l=33u
XRF6 f5 f6 vss rppd w=10u l=33u
XRF7 f6 f7 vss rppd w=10u l=33u
XRF8 f7 f8 vss rppd w=10u l=33u
XRF9 f8 fb vss rppd w=10u l=33u

* R_g, one unit to ref
XRG fb ref vss rppd w=10u l=33u
.ends furrow_feedback
