OTA common-mode loop near oscillation with the demodulator off
==============================================================

The stability testbench runs two loads. In the heavy case the phase-1 copies and the output
track-and-hold are connected. In the light case every demodulator switch is open, as it is from
clock 0 to clock 8 of each phase. With the light load the common-mode loop crossed unity at 47 to
69 MHz with 7 to 24 deg of phase margin (9.4 deg at tt), while the same loop with the heavy load
had 73 deg at 16 MHz.

Cause
-----

With the demodulator off, the OTA drives only its own output nodes, the output chopper, wiring
and Cf. That is under 1 pF a side against about 3.5 pF with the S&H load, so the common-mode
loop crosses about four times higher. The CMFB has feedback factor 1 and a 1:8 copy into the
tail, so it reached 60 MHz, where the folding nodes (near 130 MHz) and the CMR diode node (the
gate of the 32 um tail copy, near 110 MHz) take most of the phase. The differential loop is not
affected, because Cf sets its feedback factor and it crosses at 1 to 10 MHz.

Fix
---

The 1:8 tail copy is split in two. XNT (9/32 of it) stays on CMR. XNL (23/32) takes its gate
from CMR through 300 kohm, with 1.8 pF to VSS, so above about 1 MHz only 9/32 of the CMFB gain
is left, and the smaller gate on CMR moves its pole to about 240 MHz. At DC the whole 1:8 still
acts. The lag sits on a common-mode node only, so it adds no load to the outputs and no
differential noise.

We first cut the gain at every frequency (a smaller mirror ratio with a fixed share of the tail
current). That met the margins too, but the output common mode then moved three times further
with mismatch (sigma 39 mV instead of 14 mV at tt), and one ff_hot sample lost 14 V/V of held
gain with its outputs near 0.56 V. The DC gain of the CMFB must therefore stay where it is.

Results
-------

Stability testbench, the smaller margin of each mode, and the held testbench:

========= ================== ================== ========= ======== ==========
Corner    CM light           CM heavy           DM (deg)  gain_10k output CM
========= ================== ================== ========= ======== ==========
tt        69.7 deg, 22 MHz   75.7 deg, 4.6 MHz  95.7      96.96    0.597 V
ss_cold   67.2 deg, 26 MHz   78.9 deg, 4.9 MHz  96.3      97.78    0.590 V
ss_hot    76.4 deg, 16 MHz   77.4 deg, 3.4 MHz  98.7      95.76    0.617 V
ff_hot    81.7 deg, 16 MHz   74.5 deg, 3.8 MHz  97.3      93.91    0.621 V
========= ================== ================== ========= ======== ==========

Gain, bandwidth, noise, tail margin, the output DC difference with mismatch and the supply
current are unchanged. The differential time constant at ss_hot with the heavy load is still
146 ns, and after a supply ramp the output common mode is inside 0.55 to 0.65 V by 4 us at every
corner.

Note that the lag holds a memory of the common mode for about 1 us. With alternating output
steps of 0.4 V (plus and minus 0.2 V) the error at the hold instant is the same as without the
lag, 0.1 to 0.3%. Above about plus and minus 0.3 V the low output drops the NMOS cascodes out of
saturation with or without the lag. The lag then adds a slow common-mode swing, which at ss_cold
with plus and minus 0.37 V raised the error at the hold instant from 3% to 7%.

Runs
----

Margins and held figures are those of ``signoff sim signoff/tarn_spin.toml stability --corner C`` and ``held --corner C`` on the netlist of that time. The time constant, the start-up times and the step errors come from a DAC-step transient, a supply ramp and alternating output steps of the ccia in scratch decks that the project does not keep.
