* Deliberately garbled cell for the bench tests: a device with no nodes and no closing .ends.
.subckt furrow_amp vdd vss inp ref out
R1 out
.subckt furrow_core vdd1 vdd2 vss vbp inp inn out
R2 out
.subckt furrow_feedback out fb ref vss
R3 out
