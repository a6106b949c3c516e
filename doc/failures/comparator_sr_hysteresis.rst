Comparator: hysteresis from the SR latch load
=============================================

Symptom
-------

A slow differential ramp through the comparator flipped DOUT at +0.18 mV going up and at
-0.18 mV going down, with no mismatch in the devices. Each decision favoured the one before it.

Cause
-----

The first cut drove an SR latch of NAND gates straight from the StrongARM outputs. The gate
capacitance of those NAND inputs depends on the state that the SR latch holds, so the two latch
outputs carried unequal loads after every decision. About 1 mV of imbalance at the latch, divided by
the preamp gain, showed as 0.18 mV at the input.

Fix
---

Each StrongARM output now drives one inverter, and the inverters set and reset an SR latch of NOR
gates. Both inverters sit in the same state during reset, so the load no longer depends on the last
decision. The same ramp now flips within one ramp step (6 uV) of zero in both directions.

Runs
----

The thresholds come from a slow differential ramp through the comparator alone at tt, in a scratch deck that the project does not keep.
