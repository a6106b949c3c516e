Merged fingers took a single finger's mismatch
==============================================

Symptom
-------

With the extracted core, the held testbench gave an OTA output difference of 2.23 mV in mismatch
sample 1 at tt, over the project's 2 mV row. The schematic's worst over every corner was 0.88 mV.

Cause
-----

The first merge of the extracted fingers wrote each device as one finger with ``m`` set to the
finger count (for example the input pair as w=20 m=40). Copies made with ``m`` share one mismatch
draw, and the kit sizes that draw for the single finger, so each pair device drew the threshold
spread of a 20 x 1 um transistor instead of an 800 x 1 um one, about six times too wide.

Fix
---

layout/merge.py writes a merged device as the schematic does, at its whole width with ``nf`` set
to the finger count, so the draw is sized for the whole area. Only the copies of the
pseudo-resistor (0.42 um fingers, which the kit bins at no larger width) keep ``m``, as in the
schematic. Sample 1 then gives 0.47 mV, and the three samples at tt 0.13 to 0.47 mV.

Runs
----

``signoff sim signoff/tarn_spin.toml held stability --corner tt`` on the extracted core, before
and after the change.
