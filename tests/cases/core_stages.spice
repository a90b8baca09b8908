* Stand-in for furrow_core in the model tests: the model's own equations in ideal elements, with
* the values set by .param core_* in the test's header.
.subckt furrow_core vdd1 vdd2 vss vbp vcn vcp pd inp inn out p1 p2

* input capacitance, and the white noise of a series resistor
CIN inp inn {core_cin}
RNOISE inp inp_noisy {core_rnoise}

* first stage, inverting from inp to n1
B1 n1 vss i = {core_itail} * tanh({core_gm1} * v(inp_noisy, inn) / {core_itail})
R1 n1 n1_level {core_ro1} noisy=0
V1 n1_level vss {core_vn1}
C1 n1 vss {core_c1}

* second stage, limited to core_isource out and core_isink in
B6 out vss i = v(n1, n1_level) < 0 ? {core_isource} * tanh({core_gm6} * v(n1, n1_level) / {core_isource}) : {core_isink} * tanh({core_gm6} * v(n1, n1_level) / {core_isink})
R2 out out_level {core_ro2} noisy=0
V2 out_level vss {core_vout}
C2 out vss {core_c2}

* compensation
RZ out zero {core_rz} noisy=0
CC zero n1 {core_cc}

* output clamps of 1 S with a 1 mV knee, written so that exp cannot overflow
BCLAMP out vss i = 1e-3 * (max(v(out, vss) - {core_vhigh}, 0) / 1e-3 + ln(1 + exp(-abs(v(out, vss) - {core_vhigh}) / 1e-3)) - max({core_vlow} - v(out, vss), 0) / 1e-3 - ln(1 + exp(-abs({core_vlow} - v(out, vss)) / 1e-3)))

* stage currents drawn from the supplies
ISTAGE1 vdd1 vss {core_itail}
ISTAGE2 vdd2 vss {core_isource}
RBIAS vbp vss 1meg noisy=0
.ends furrow_core
