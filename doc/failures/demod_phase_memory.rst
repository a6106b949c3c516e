Demodulator: previous phase on the held values after a field step
=================================================================

Symptom
-------

In the decide testbench, the first cycle after a step of the common field term from -100 mV to
400 mV (-10 mT to 40 mT) gave wrong s1 and s3 decisions for one-LSB offsets. Later cycles at the
same field were right.

Cause
-----

The output pins (2 pF each) and the sample-and-hold copies rejoin the amplifier only at clock 10.
The pins still hold the previous phase, and the copies sit near the common mode after their last
decision. With the amplifier's closed-loop output resistance of about 33 kohm the total load of
3.5 pF settles with a time constant near 120 ns, so 5.5 clocks later about 5% of the step from the
previous phase is left. A 500 mV step therefore puts about 25 mV on V1, far more than the 2.5 mV
difference under test.

In steady state the same mechanism costs gain rather than decisions. Every copy rejoins from the
common mode, which pulls the amplifier output down by about 28% of its value, and about 2% of the value
is still missing at the hold. The error is the same in every phase, so the loops do not see it.

Fix
---

The schedule now lets the copies rejoin the amplifier at clock 8 and the pins only at clock 12.
Between clock 8 and clock 12 the amplifier recharges the copies while the pins still hold, so
the pins meet an amplifier that has already settled, and the copies have 7.5 clocks instead of
5.5. The pins still carry about 6% of the difference between the previous phase and this one at
the hold, because they get only 3.5 clocks. Once the loops have converged that difference is the
residual ripple, so it costs little, and the decide testbench, whose phases differ by up to
0.4 V, reports it as hold_error_pct. The decide testbench keeps its settling cycle for each case. The track testbench at the
typical corner went from a gain of 93.4 to 96.6 V/V with this change (``signoff sim
signoff/tarn_spin.toml track --corner tt``, before and after).
