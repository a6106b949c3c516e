Cf wiring differed by 10 fF between the two sides
=================================================

Symptom
-------

In the first drawing of the Cin and Cf array, Magic's extraction (cthresh 0) gave 13.2 fF from
OP to VGP but 4.0 fF from ON to VGN. Both couple an output to the opposite side's virtual ground,
so they subtract from Cf. With 12.8 fF from ON to VGP and 13.8 fF from OP to VGN, the wiring added
-0.4 fF to the P side's Cf and 9.8 fF to the N side's, so the two sides differed by about 5 %.

Cause
-----

The spines stood in the order VSS, CP, CN, ON, OP, VGP, VGN, so the OP spine ran beside the VGP
spine for the array's full height (191 um at 1 um), and the VGP and VGN buses crossed the ON and
OP spines on their way out.

Fix
---

VGP and VGN now take the two spines next to the array, followed by VSS, CP, CN, ON and OP. The
virtual-ground buses cross no other spine, and OP to VGP fell to 0.9 fF, ON to VGN to 1.2 fF.
Both sides now gain 9.7 fF on Cf, and with ideal amplifiers the two half-circuit gains agree
within 0.03 %.

Runs
----

The couplings come from the testbench of the array (extract all, ext2spice cthresh 0), before and
after the change. The gains come from the array's ratio bench at tt on the extracted netlist, in a
scratch configuration that the project does not keep.
