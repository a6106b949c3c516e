Plate source: cascoded reference out of range
=============================================

The first plate source had a cascoded reference whose cascode gate came from its own
replica branch. Its operating point had a second solution with no current at tt and at
ss_cold, and at ff 125 C the plate current was 4.3 % high.

Cause
-----

The replica branch took its cascode from the PC node it was meant to set, so with PC near VDD
nothing flowed and nothing pulled PC down. Once that was broken, ff 125 C showed the second
fault: the low-threshold reference diode needs only 0.44 V there, so IREF sat above PC plus a
threshold and the reference cascode went into triode. The master then saw a drain voltage
0.25 V away from the output's.

Fix
---

The reference is a plain diode of L = 4 um, so its ratio error from the drain voltage is
small, and the branch that sets PC is fed straight from the IREF mirror. PC sits low enough
that the output mirror's drain lands near the diode's own voltage. The plate current is
0.99 to 1.01 mA at the four corners with 0.5 V of compliance at 1.62 V.

Runs
----

The currents come from a DC sweep of the output voltage of plate_bias alone at the four corners and at ff, -40 C, in a scratch deck that the project does not keep. The startup testbench gives 0.992 to 1.011 mA through the plate model in the CI run recorded in "CI time".
