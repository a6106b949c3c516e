Poly resistors extracted as generic poly
========================================

Symptom
-------

After the Magic DRC step was added to the layout script, LVS found five sky130_fd_pr__res_generic_po
in the layout and none of the five sky130_fd_pr__res_high_po of the schematic.

Cause
-----

The script ran the full DRC (``drc style drc(full)``) before it wrote the GDS. That style also
selects an output style of its own, and the GDS written after it lacked the resistor implant
(layer 86/20) on the high-resistance poly, so signoff's extraction of the GDS found plain poly.

Fix
---

The script writes the GDS first and runs the DRC after it.

Runs
----

``signoff run signoff/ccia.toml --only lvs`` on both GDS files, and a listing of the layers of one
resistor cell in each.
