Output track beside a virtual ground cut the gain to 80
=======================================================

Symptom
-------

After the channel's first tracks were reordered (ON, CP, VGP, VSS, VGN, CN, OP), the core
testbench gave a gain of 79.5 to 83.3 V/V on Magic's own extracted netlist, against 98.4 before.

Cause
-----

The CP and CN tracks between the outputs and the virtual grounds are short, so along most of the
virtual grounds' run the OP track lay two tracks from VGN and the ON track two from VGP. The
extraction put 60 fF from OP to VGN and 55 fF from ON to VGP. Each lies in parallel with a Cf of
200 fF, and 1 fF there is 0.5 % of the gain.

Fix
---

The first tracks are now VGP, VSS, VGN, VDD, CP, CN, ON and OP. VSS lies between the virtual
grounds and VDD above them, both running the whole row, so the outputs are shielded from them. OP
to VGN and ON to VGP fell to 13 fF, of which 9 fF is the Cf unit's own edge, and the gain returned
to 98.3 to 98.7 V/V.

Runs
----

``signoff run signoff/ccia.toml --only spec`` with Magic's own netlist before and after the
change.
