VGN bus over the CN bus
=======================

Symptom
-------

The first drawing gave 1004 fF from CN to VGN but 983 fF from CP to VGP, so the N side's Cin
carried 21 fF (0.1 %) more wiring than the P side's.

Cause
-----

Each gap held the VGN bus (metal4) directly above the CN bus (metal2), with no metal3 in between,
along about 230 um in each of the 12 gaps.

Fix
---

The gap is 0.3 um taller, and the VSS bus, 1 um wide, now lies under the VGN bus as a shield. CP
to VGP and CN to VGN are both 994 fF, of which 922 fF is the units' own edge capacitance.

Runs
----

Both figures come from the testbench of the array (extract all, ext2spice cthresh 0), before and
after the change.
