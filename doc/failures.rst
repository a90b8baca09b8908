Design failures
===============

Each failure met while the amplifier was brought up, with its cause and the fix. Figures are from ``signoff sim`` and ``signoff run``, on the schematic until the core was drawn and on the extracted core after, as each section says.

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

Noise at 1 kHz over the stretch limit
-------------------------------------

The first cut read 41.6 nV/rtHz at 1 kHz and ss_hot, and 42.0 at the crossed corner ss_bcs_hot, against the stretch row's 40. ``make noise_breakdown`` shows why. At 1 kHz each mirror device gives 24 nV/rtHz at the input and each pair device 16.5, so the mirror carries two thirds of the noise power there and a third at 100 kHz. The mirror's flicker noise at the input falls as 1/L3, but a longer mirror lowers its pole and costs phase margin at ff_cold, and a narrower one raises Vgs3 and with it the systematic offset. We made three attempts, each judged by ``signoff run signoff/furrow_amp.toml`` on a copy of the project with the attempt's sizes. An attempt counted only if it met noise_1k at every corner and crossing without giving up margin on any binding row.

1. Mirror at 96 um by 6 um, on the first cut's schematic. noise_1k fell to 33.7 nV/rtHz at ss_hot and 34.3 at ss_bcs_hot, but the phase margin fell from 60.3 to 56.0 deg at ff_cold. Rejected.
2. Mirror at 48 um by 5 um, which keeps the mirror pole, on the first cut's schematic. noise_1k was 38.3 at ss_hot and 38.8 at ss_bcs_hot, and the phase margin held at 60.7 deg. But Vgs3 rose so far above Vgs6 that M4 neared triode at ff_hot. The open-loop gain fell from 87.3 to 82.6 dB, the systematic offset grew to -1.64 mV and the function error to 0.96 %. Rejected.
3. Mirror at 120 um by 4.5 um on the settled sizes, with the core extracted. noise_1k was 38.2 at ss_hot and 38.7 at ss_bcs_hot, and the bandwidth rose to 1.72 MHz. The phase margin fell from 58.6 to 57.5 deg at ff_cold. Rejected.

The stretch row stays missed at 40.8 nV/rtHz at ss_hot on the extracted core, and it is listed in signoff/pending. A chopper around the first stage would remove the flicker noise of the pair and the mirror together.

Phase margin lost to the drawn core's wiring
--------------------------------------------

The first drawn core read 57.6 deg at ff_cold against 60.3 on the schematic with estimated wire loads, while the bandwidth at ss_hot held at 1.72 MHz. We removed the extracted capacitors net by net from the unity_loop deck at ff_cold. The largest losses came from the mirror node (about 250 fF), the two inputs (about 440 fF each, of which 104 fF lay between them) and n1 (about 270 fF). The coupling between the inputs came from the pair's two gate straps, which ran 0.4 um apart along every row. The kit's Magic rules also count poly capacitance to the substrate or well over every gate (about 0.09 fF/um2), so the pair's gates add about 140 fF from each input to the tail and M6's gates about 50 fF on n1 on top of the devices' own gate capacitance. We set the gate straps 2.5 um apart, which gave back 0.2 deg, and raised the second stage from 32 to 36 bias units (800 to 900 uA). The extracted core now reads 58.6 deg at ff_cold and 1.72 MHz at ss_hot, for 0.10 mA more supply current at tt (1.25 mA).

Systematic offset over its budget
---------------------------------

The first cut's systematic offset was -0.64 mV at ff_hot, over the 0.5 mV budget of the plan, because Vgs3 sat above Vgs6 there. We widened the mirror from 96 um to 120 um, which lowers Vgs3. The offset with mismatch off is now -0.17 to -0.40 mV over the five corners on the extracted core (``signoff sim signoff/furrow_amp.toml offset --samples 0``). The wider mirror has a lower pole and cost 0.8 deg at ff_cold, which the second stage's extra current above pays back.
