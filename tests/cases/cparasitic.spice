* Stand-in for the kit's cparasitic wire load in the model tests: an ideal capacitor.
.subckt cparasitic plus minus c=0
C1 plus minus {c}
.ends cparasitic
