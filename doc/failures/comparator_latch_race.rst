Comparator: the StrongARM latch raced the wrong way
===================================================

Symptom
-------

With ngspice's usual truncation tolerance for decks with XSPICE devices (``set xtrtol=7``) an
earlier design took 11 of 49 decisions of the loop testbench against the sign of the comparator
input, and with ``chgtol=1e-12`` added a decision with 14.4 mV at the input went wrong. On its
own the latch was slow and started on the wrong side. With 14.4 mV at the comparator input
(107 mV at the preamp output), setb and resetb first parted by 52 mV towards the opposite
decision, crossed over 1.8 ns after the latch edge and reached 90% of the supply after 6.6 ns at
tt. A 10 uV input took 13 ns at tt and 24 ns at ss_cold. The comparator alone at reltol=1e-4 and
chgtol=1e-16 shows the same race, so it was the circuit's. The design just before the fix, with
the input chopper, decided every counted decision of the slice below right at xtrtol=7, but its
latch raced in the same way.

Cause
-----

The latch's input pair was low-threshold NMOS of L=1 um on the preamp outputs at about 0.5 V,
which puts it in weak inversion. It discharged pside and mside so slowly that they took one to
two nanoseconds to fall by the threshold of XML3 and XML4 at tt, and far longer at ss_cold.
When the tail switch pulled stail from about 0.24 V to VSS, the channel charge of the pair also
pulled both preamp outputs down by 60 mV, which cuts a weak-inversion current by about five.

The wrong-way start came from the regeneration devices. While pside falls and XML3 is still off,
the gate-source capacitance of XML3 couples the fall into resetb, its gate. The side that should
win therefore pulled the other output down first. Three variants of the comparator alone at tt,
each with 14.4 mV at the input, separate the candidates:

============================================= ========= ======== =========
Variant                                       Wrong way Crossing 90% swing
============================================= ========= ======== =========
as designed                                   51.7 mV   1.83 ns  6.59 ns
latch inputs on ideal copies of outp and outm 62.9 mV   0.77 ns  2.25 ns
SR latch and its inverters removed            55.6 mV   1.85 ns  6.45 ns
1.5 fF from each inner node to its own output  2.0 mV   0.32 ns  6.61 ns
============================================= ========= ======== =========

Kickback into the preamp made the race three times slower but did not turn it, and the SR state
played no part. With an ideal buffer in front and 27 to 53 times the W/L, an NMOS pair still
needed 3 ns at tt and 28 to 36 ns at ss_cold for 10 uV, because it stays in weak inversion.

Fix
---

The latch is now a StrongARM with a PMOS input pair, which has over 1 V of gate drive on the
0.5 V preamp output at every corner. Its outputs set and reset are reset to VSS, and the output
on the side of the lower gate rises, so outm drives the set side. Each output still drives one
inverter, and the SR latch is now made of NAND gates because setb and resetb are high between
decisions.

============================ ==================== ==================
Devices                      Type                 W/L (um)
============================ ==================== ==================
input pair XML1, XML2        low-threshold PMOS   96/0.35, 8 fingers
narrow tail XML0             PMOS                 8/0.15
wide tail XML11              PMOS                 24/0.15
regeneration XML3, XML4      low-threshold PMOS   4/0.35
regeneration XML5, XML6      low-threshold NMOS   4/0.15
neutralising XML12, XML13    low-threshold PMOS   4/0.35
resets XML7 to XML10         NMOS                 1/0.15
============================ ==================== ==================

The clock driver is a chain of five inverters with L=0.15 and PMOS and NMOS widths of 4 and 2 um,
except the fourth at 2 and 1 um. latchb, clkb and lateb come from the first, third and fifth.

Three details keep the race on the right side from the start:

- XML12 and XML13 are copies of XML3 and XML4, wired from each inner node to its own output.
  They cancel the coupling through the gates of XML3 and XML4 into the opposite output.
- The narrow tail opens on latchb, two gate delays before clkb releases the resets, so the pair
  draws its channel charge through the reset devices and not from the inner nodes. In a first cut
  with a single tail switch on the reset clock, that charge pulled the inner node of the stronger
  side 0.7 V below VSS, and that side started behind.
- The narrow tail keeps the pair's overdrive low while the decision forms, which raises the gain
  ahead of the regeneration. The wide tail joins on lateb, two gate delays after the reset, and
  speeds the swing. Both regeneration pairs are low-threshold, because with a regular-threshold
  XML3 and XML4 a 10 uV decision took 1.6 ns at ss_cold and 1.62 V, against 1.0 ns in an
  otherwise equal variant.

Results
-------

The first table is for the comparator alone on nominal devices. The wrong-way separation is the
largest difference between
the latch outputs against the final decision after the latch edge, with 14.4 mV at the input.
The swing times run from the latch edge to 90% of the supply between the outputs.

======== ========== ========== ========== ========== ========== ========== ========== ==========
\        Wrong way             Swing, 14.4 mV        Swing, 1 mV           Swing, 10 uV
-------- --------------------- --------------------- --------------------- ---------------------
Corner   before     now        before     now        before     now        before     now
======== ========== ========== ========== ========== ========== ========== ========== ==========
tt       51.7 mV    0.02 mV    6.63 ns    0.45 ns    11.95 ns   0.52 ns    12.86 ns   0.63 ns
ss_cold  50.8 mV    0.00 mV    9.75 ns    0.55 ns    21.48 ns   0.68 ns    24.32 ns   0.88 ns
ss_hot   55.0 mV    0.03 mV    2.37 ns    0.64 ns    3.82 ns    0.75 ns    4.34 ns    0.96 ns
ff_hot   41.5 mV    0.06 mV    4.83 ns    0.43 ns    7.34 ns    0.48 ns    8.08 ns    0.61 ns
======== ========== ========== ========== ========== ========== ========== ========== ==========

What is left of a wrong-way start at 14.4 mV happens while the reset devices still hold the
outputs. At 10 uV the outputs still part by 8 to 25 uV the wrong way while the resets release,
against 50 to 106 uV before, and turn within 0.1 ns.

In the 80 us slice of the loop testbench at tt, a decision is counted when its latch edge falls
after 14 us, which gives 37. The reference is the same deck at reltol=1e-4 and chgtol=1e-16, and
a decision is wrong when DOUT, undone for the swap, disagrees with the sign of the comparator
input just before the latch edge.

================================ ======================= =======================
Setting                          Wrong before            Wrong now
================================ ======================= =======================
reference                        0                       0
default (trtol of 1)             0                       0
``set xtrtol=7``                 0                       0
``set xtrtol=10``                                        0
``set xtrtol=14``                                        7, up to 0.92 mV
``set xtrtol=20``                1, 0.33 mV              12 of 36, up to 8.0 mV
xtrtol=7 and ``chgtol=1e-12``    5 of 36, up to 12.3 mV  29 of 39, up to 59.8 mV
================================ ======================= =======================

The whole loop testbench at tt gives the same figures as with the old latch, 4.4 uV of ripple at
f_spin, 2.7 uV at 2 f_spin, 0.69 uV of offset and convergence in 12 cycles. Where none is wrong
in the slices, every decision also matches the reference one by one. In the reference 35
of the 37 decisions of the old latch still leaned the wrong way 1 ns after the latch edge, and
none of the new one does. At ff_hot with xtrtol=7 all 37 decisions match a reference run at
that corner, and one of them, with 6 uV at the input, goes against its input in both.

The slice took 174 s of CPU with the default tolerance and 158 s with xtrtol=7 before, and 215 s
and 145 s now. These are CPU seconds on a shared machine and vary by up to 20% between runs. The
Newton iterations are steadier, with 149979 and 106674 before and 153119 and 109284 now.

The fast latch needs a time step near its regeneration time constant of about 40 ps. With
xtrtol=7 the steps across the race are 30 to 40 ps, with 14 and 20 they grow to 0.07 to 0.2 ns,
and ``chgtol=1e-12`` accepts a charge error of a picocoulomb, which leaves the latch's nodes of
tens of femtofarads without step control. With steps of several time constants the integrator
jumps into the wrong state. The whole-circuit testbenches can use ``set xtrtol=7``, but not
``chgtol=1e-12``.

The PMOS pair costs offset, because the kit gives its threshold twice the mismatch of the NMOS
pair's and its overdrive is higher. Over 16 mismatch samples at tt, the comparator alone has an
rms offset at its input of 0.62 mV against 0.61 mV before, with standard deviations of 0.61 and
0.45 mV. With an ideal preamp the latch alone has 0.53 mV rms at tt against 0.14 mV, and 1.1 mV
against 0.15 mV over 12 samples at ff_hot. The decision-offset testbench shows the same, in the
comparator's offset at its input for each sample:

======== ============================= =============================
Corner   preamp_offset_mv before       preamp_offset_mv now
======== ============================= =============================
tt       0.69, 0.51, 0.05              1.14, 0.74, 0.45
ss_cold  0.61, 0.47, 0.06              0.51, 0.65, 0.35
ss_hot   0.72, 0.53, 0.02              0.95, 0.67, 0.37
ff_hot   0.83, 0.59, 0.01              2.79, 0.78, 0.52
======== ============================= =============================

The swap cancels this offset, and offset_uv stays at 0 to 1 uV in every sample. A single
decision near its null carries about 1.4 mV rms of amplifier noise at the comparator input, from
25 uV rms on each of two held values, the gain of 100 and the sharing of 0.40. The decision
testbench gives no wrong decision and 56 decisions at every corner. The comparator draws 61.5 uA
at tt and 67.4 uA at ff_hot there, against 61.1 and 64.8 uA before.

Runs
----

The comparator-alone figures come from scratch decks that the project does not keep. They drive
CMPP and CMPN through 5 kohm with 1 pF on each input, fire the latch for 62.5 ns every 187.5 ns,
change the input as the latch falls, and run at reltol=1e-4 and chgtol=1e-16 with Gear
integration. The first decision after the operating point is not counted. Offsets come from a
bisection over repeated transients of the same deck with the kit's mismatch switched on, seeds
1 to 16.

The loop slices are the deck that ``signoff sim signoff/tarn_spin.toml loop --corner tt
--samples 0`` writes, cut to 80 us, with the comparator subcircuit replaced for the old design.
The ff_hot slices use the same deck with the ff_hot model files. The 11 of 49 wrong decisions of
the earlier design come from the same kind of slice of the deck of that time.

The whole loop figures are ``signoff sim signoff/tarn_spin.toml loop --corner tt --samples 0``
with each latch. The decision and offset figures are ``signoff sim signoff/tarn_spin.toml decide --corner C`` and
``signoff sim signoff/tarn_spin.toml offset --corner C --samples 3`` at tt, ss_cold, ss_hot and
ff_hot. The figures before are the same run folders rerun in ngspice with the old comparator.
