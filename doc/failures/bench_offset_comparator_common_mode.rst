Offset testbench: comparator inputs started near 0.1 V at 125 C
================================================================

At ss_cold the offset testbench gave at most 0.5 uV over ten samples, but at ss_hot the pair
search gave up to 5.75 uV and at ff_hot up to 15.75 uV. Two ff_hot samples were over the 10 uV
row, and in a third the pair search did not bracket its threshold. The quad search stayed within
0.75 uV at every corner.

Cause
-----

CMPP and CMPN have no DC path of their own. The equaliser only shorts them together, so their
common mode is whatever the last share left, less leakage. In the testbench's operating point,
which behaves like a long pause, leakage at ff_hot took them to 0.12 V. Each share then pulled
the common mode part of the way to that of the copies (0.6 V), so the first measured decision,
the pair with swap low, ran at 0.39 V. There the preamp, with its tail at 0.56 V, was nearly
off, and the latch's offset set that threshold. The quad decisions come two cycles later, by
which time the common mode had reached 0.6 V.

Fix
---

pre and share0 are now high through the operating point and the first clock, together with the
tracks, so the comparator inputs start at the copies' common mode. ff_hot samples 1, 5 and 9
went from 15.75 uV, no figure and 14.25 uV to 0.5, 0.25 and 0.5 uV, and every sample at every
corner is now within 0.75 uV. The decide testbench holds the comparator inputs at 0.6 V by .ic
instead, because its copies track a phase value at the operating point, and a share would short
it (see "Decision testbench: the start-up tie shorted the phase value").

In the circuit the comparator inputs also start from whatever the supply ramp or a long pause
left. The logic decides in every cycle from the moment the sequencer starts, and the loops count
only after the amplifier's reset several cycles later, so the common mode has settled by then.
A change to the logic that counts the first decisions would bring this case back.

Runs
----

``signoff sim signoff/tarn_spin.toml offset --corner ss_cold,ss_hot,ff_hot`` before the fix and
``--corner tt,ss_cold,ss_hot,ff_hot`` after it. The common-mode waveform came from a copy of the
run folder of ff_hot sample 1 from before the fix, under the same ngspice start-up file that
signoff writes.
