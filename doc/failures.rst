Design failures
===============

Each failure met while the amplifier was brought up, with its cause and the fix. Figures are from ``signoff sim`` runs on the schematic.

Phase margin of 42 deg in unity gain
------------------------------------

The first cut had a 6 um by 72 um mirror, C_c of 10 pF and R_z of 0.28 kohm. The open-loop bench read 57 deg, but the unity_loop bench read 42 deg at tt. Two things were missing from the hand estimate. In unity gain the output drives the pair's gate, which adds about 3 pF to the 10 pF load, and the open-loop bench hides this because its inn is held at AC ground. The mirror pole was near 35 MHz, only 1.7 times GBW. We cut the mirror to 4 um and raised R_z, which moves the zero into the left half plane near GBW.

Swing error of 1.06 % at ff_hot
-------------------------------

The function row failed at ff_hot because of a systematic offset of -1.8 mV, which the gain of ten turns into 18 mV at the output. At ff_hot Vgs3 was 1.15 V and Vgs6 0.71 V, and the first stage's gain there was only about 48 dB. We widened the mirror to 96 um, which lowers Vgs3 by 0.15 V, and lengthened M6 to 1.25 um, which raises Vgs6 and doubles ro6. The offset at ff_hot is now -0.64 mV and the swing error 0.48 %.

Bandwidth of 1.52 MHz at ss_hot
-------------------------------

With C_c of 12 pF the closed-loop bandwidth was 1.52 MHz at ss_hot, just over the limit, while the phase margin at ff_cold was only 59 deg. GBW spreads by 1.6 times over the corners, because R_bias and C_c are both at wcs at ss_hot and both at bcs at ff_cold. Cutting C_c alone traded one row for the other. We raised the second stage's current from 600 to 800 uA, which raises gm6 and p2, then took C_c to 10.8 pF and R_z to 0.67 kohm. The bandwidth is now 1.71 MHz at ss_hot and the phase margin 60.3 deg at ff_cold.

Gain error of 1 % with mismatch
-------------------------------

The stretch row gain_error_mismatch read -0.82 to 0.98 % with rppd units of 2 um by 6.6 um. The gain is set by the ratio of R_f to the single R_g unit, and such a small unit mismatches by about 0.4 %. We made the units 10 um by 33 um, which gives -0.25 to 0.15 % over 150 samples. The wider unit has less head resistance per square, so its total rose to 9.97 kohm at ss_hot. We then trimmed the unit to 3.3 squares, so the network is 9.68 kohm there.

Start-up bench that could not fail
----------------------------------

The startup deck took its reference operating point from a supply written as ``dc {vdd} pwl(...)``. ngspice then started the transient from the DC value, so the bias was already running at t = 0 and any start-up passed. We clear the DC value with ``alter`` after the operating point, and the deck prints ``supply_at_start``, which must be 0 V. The operating point itself finds the running state even with the start-up disabled, so only the transient can show a dead bias.

Power-up overshoot in the bias
------------------------------

The first start-up device, 1 um by 1 um, pulled vbp so far down during the ramp that the second stage's current source peaked at 2.5 mA, four times its final value, at ss_cold and ff_cold. We lengthened it to 4 um, which halves the peaks and keeps the settle time at 1.3 to 1.6 us.
