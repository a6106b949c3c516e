Reduced extracted netlist would not simulate
============================================

Symptom
-------

The first reductions of the extracted core gave a gain of 0.49 V/V in the core testbench, with
the OTA outputs at 0.17 V and the virtual grounds at 1.05 V. ngspice had warned twice: "could not
find a valid modelname" for a device of w=1200 nf=120, and "singular matrix" on a resistor head,
after which its operating point fell back to a transient one.

Cause
-----

Two faults of layout/merge.py. It wrote XQ2's 120 fingers as one device of their whole width, and
the kit bins no NMOS of that width at L=0.5 um, although the schematic writes XQ2 as 120 copies
(m) of 10 um. And when it joined a resistor's segments into one, it moved the capacitance of the
removed inner heads along a map in which two heads pointed at each other, so some couplings stayed
on a head that no device touched any more.

Fix
---

The reduction now writes each device in the schematic's own form (the width of one copy, nf to a
copy, m copies), read from the schematic, and maps each inner head straight to the end of its
chain on its own side. The core testbench then gives 98.3 to 98.7 V/V, as the unreduced netlist
does.

Runs
----

``signoff run signoff/ccia.toml --only spec`` on the reduced netlist and on Magic's own
(``-D merged=build/extracted/ccia_core.spice``), and an operating point of the core testbench's
deck with each half of the reduction swapped in alone.
