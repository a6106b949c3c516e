OTA bias with no current after power-up
=======================================

The first whole-circuit run at the typical corner drew 1.13 mA instead of about 2.3 mA and gave
a gain near zero. The OTA had never started, although every operating-point bench of the
amplifier had shown it working.

Cause
-----

The OTA's bias has a second state with no current. Its cascode gate VCN is set by a branch that
PB feeds, and PB comes through a cascode that VCN controls. After a supply ramp from zero, VCN
stayed at 0 V and held every cascode off. The operating point of the held testbench found the
working state, so only a transient from power-up showed the fault.

Fix
---

A long PMOS always feeds about 1 uA into VCN, which starts the loop and lifts VCN by some 20 mV
once the bias runs. A supply ramp of 1 us now has the OTA running within 3 us at the four
corners, well inside the two reset cycles that the logic holds after rst_n. The startup
testbench covers it at every corner.

Runs
----

The 1.13 mA is supply_ma of ``signoff sim signoff/tarn_spin.toml track --corner tt`` on the netlist of that time. The start-up times come from a supply ramp of the plate bias and the ccia alone at the four corners, in a scratch deck that the project does not keep.
