* Stand-in for furrow_feedback in the bench tests: 9 kohm from out to fb and 1 kohm from fb to ref.
.subckt furrow_feedback out fb ref vss
RF out fb 9k
RG fb ref 1k
.ends furrow_feedback
