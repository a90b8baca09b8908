* Stand-in for furrow_feedback in the bench tests: 7.2 kohm from out to fb and 1.6 kohm from fb to ref,
* a total and a ratio (8.8 kohm, 4.5) both unlike feedback_resistor.spice's (10 kohm, 9).
.subckt furrow_feedback out fb ref vss
RF out fb 7.2k
RG fb ref 1.6k
.ends furrow_feedback
