Cin kept half of the field through reset
========================================

When reset was released with a field of 10 mT on, the output stepped by 46 mV instead of
97 mV, so Cin had stored about half of the Hall voltage during reset.

Cause
-----

The switch that shorts the two Cin input plates was 1 um wide (about 1 kohm), against about
1 kohm of source between the plates (plate, sense switches and input chopper).

Fix
---

The short is now 40 um (15 to 30 ohm), which leaves 2 to 3% of the field on Cin. A transient
in reset with a field step at the input shows the reset loop settling within 1 us, and the
step after release is 95 mV.

Runs
----

The steps come from a transient of the ccia with a field step, in reset and after its release, at tt, in a scratch deck that the project does not keep.
