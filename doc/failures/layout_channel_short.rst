Virtual grounds shorted where the channel crossed the array's spines
====================================================================

Symptom
-------

The first drawing of the whole core failed LVS with VGP and VGN shorted. Both Cin arrays and
both halves of the input pair extracted onto one net.

Cause
-----

The channel's metal4 tracks of the array's nets ran left across the spines to reach their own
spine. The array's own metal4 buses of VGP and VGN run right across the same spines to theirs,
in every gap between unit rows, so the VGP track lay on top of a VGN bus where the two crossed.

Fix
---

The array is placed so that its unit row 6 sits at -10 um. The spines then cross the channel
between two gaps, where no bus of the array reaches them, and the array's seven nets take the
channel's first seven tracks (1.0 to 5.8 um), 3 um clear of the nearest bus.

Runs
----

``signoff extract signoff/ccia.toml`` (through ``make layout``) before and after the change; the
LVS of ``signoff run signoff/ccia.toml`` after it.
