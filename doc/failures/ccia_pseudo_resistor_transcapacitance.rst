Closed-loop gain above the capacitor ratio
==========================================

With pseudo-resistors of 1 x 10 um whose body was tied to the OTA output, the held gain was
100.5 in the passband, higher than Cin/Cf allows with a finite OTA gain, and the high-pass
corner was near 1 kHz.

Cause
-----

An AC test of one pseudo-resistor alone showed an admittance between its drain and its
source-and-body node of about 1.4 nS and a capacitance of several fF whose sign changed with
the gate voltage. The model's charge partition in weak inversion gives this transcapacitance
when the body moves with the source, and a few fF is a few percent of the 200 fF Cf.

Fix
---

The pseudo-resistors are now 0.42 x 1 um, which brings the term under 1 fF, and the bias loop
was re-ratioed for a higher resistance. The passband gain is now below 100 by the expected
finite-gain error, and the high-pass corner is 100 to 480 Hz.

Runs
----

The gain of 100.5 is gain_10k of the held testbench at tt on the netlist of that time. The admittance and capacitance come from an AC run of one pseudo-resistor in a scratch deck that the project does not keep.
