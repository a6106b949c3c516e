Comparator: preamp pair in triode at ff 125 C with high resistors
=================================================================

Symptom
-------

At the crossing of fast MOS with high resistors and capacitors, 125 C and 1.98 V, the
decision-offset testbench gave no figure for mismatch sample 1. Both quad searches ran the whole
span of 25.6 mV at the amplifier output without bracketing a threshold. Samples 2 and 3 gave
decision offsets of 0.75 and 0.25 uV, but the preamp gain was 3.6 and 4.4, and 3.1 with nominal
devices, against 7.5 at tt and 6.0 at ff_hot.

Cause
-----

The preamp pair is low-threshold PMOS, and its well sat on the tail. At ff 125 C the pair needs
only 0.15 V of source-gate voltage at the 0.6 V input, so the tail sits at 0.75 V. The load
resistors are kit resistors, and with high resistors they lift the outputs to 0.65 V. That left
the pair 0.10 V from source to drain, so it worked in triode and the gain fell by half. The
latch's offset is divided by that gain, and sample 1 then needed about 3.7 mV at the preamp
gates, beyond the quad search's reach. At ff_hot itself (low resistors) the outputs sit at 0.49 V
and the pair keeps 0.25 V, so the sign-off corners never showed it.

.. list-table::
   :header-rows: 1

   * - Nominal devices
     - Tail (V)
     - Outputs (V)
     - Pair source-drain (V)
     - Preamp gain
   * - tt
     - 1.00
     - 0.51
     - 0.49
     - 7.5
   * - ff_hot
     - 0.74
     - 0.49
     - 0.25
     - 6.0
   * - ff, high passives, 125 C, 1.98 V
     - 0.75
     - 0.65
     - 0.10
     - 3.1

Fix
---

The pair's well is now tied to VDD. The body effect raises the pair's threshold most where the
tail sits lowest, so at ff 125 C the tail rises to 0.96 V and the pair keeps 0.31 V with high
resistors, while at ss_cold the tail loses only 75 mV of its 0.40 V of drain room. The preamp
gain at that crossing is now 7.9 to 8.1, and the decision offset is 0.25 to 0.5 uV.

The pair's gate capacitance also fell, because the pair now sits nearer weak inversion, so the
sharing passes more of a held value to the gates. At tt it is 0.45 of a held V_os1 and 0.62 of a
held V_os3 (0.40 and 0.57 before), at ff_hot 0.42 and 0.59, and at ss_cold 0.47 and 0.64.

Note that sample 1 still carries a large comparator offset at the hot corners. At ff_hot its quad
threshold lies at 25.5 mV at the amplifier output (24.5 mV before), just inside the
decision-offset testbench's span of 25.6 mV, and at ff_hot at 1.62 V at 23.1 mV (20.9 mV before).
That offset is not the preamp pair's, which stays at 0.31 mV in that sample. It is the latch's
(see "Comparator: the offset of each decision left the loops a dead band").

Runs
----

The operating points come from the decision-offset testbench's decks, rerun with an operating
point alone, in scratch copies that the project does not keep. The figures before and after are
from ``signoff sim benches/variants/crossings.toml offset`` at the crossings of "Crossings of the
supply, temperature and passive ranges" and at the sign-off corners with nominal devices. After
the fix, ``signoff sim signoff/tarn_spin.toml`` with the testbenches field, loop, split, track,
edge, decide, startup, offset, stability and held at tt met every row (the stretch row for the
ripple at f_spin missed in sample 1 with 35.1 uV, as before), and ``offset decide --corner
ss_cold,ss_hot,ff_hot`` met every row, with a decision offset of at most 0.5 uV (1 uV before).
