Design review
=============

The plan was read by reviewers who had only the specification and the plan,
and who worked concrete cases through it. The table keeps each fault that
they could show, its severity, what the design does about it, and the test or
run that covers it. A second reading of the plan raised three more cases,
which follow the first eleven.

Rows named ``bench.figure`` are figures of ``signoff run`` on
``signoff/tarn_spin.toml``, and the values quoted come from the CI run recorded in
``doc/runs/ci_time.rst``. The make targets run longer cases outside CI and write
their results to ``doc/runs/``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Cin keeps the part of the plate offset that follows the chopper sign
       when reset is released, and loops 1 and 2 then see s1 = s2 and never
       correct it. With offsets of (+1.0, -0.5, +0.3, -0.8) mV, 0.35 mV stays
       along c for milliseconds.
     - serious
     - The Cin input plates are shorted in reset. Loops 1 and 2 count
       independently until both steps are 1 LSB and four more cycles have
       passed, so their common level cancels the stored charge. Then
       c1 + c2 is frozen.
     - ``make release-phases`` (loop bench released in each of the four
       phases); ``track.ripple_uv`` with the field on from power-up.
   * - 2
     - A weak-inversion pair on a fixed current loses gm at 125 C, so the
       output settles to only 93 to 96 % within a phase and the gain misses.
     - serious
     - The pair carries 380 uA at W/L 800, sized for its gm at 125 C with
       the real load, and gain-boosted NMOS cascodes take the finite-gain
       error out of the budget. ``track.gain`` is 99.7 to 100.1 V/V over the
       four corners (sign-off run of 2026-12-21).
     - ``track.gain`` at ss_hot and ff_hot.
   * - 3
     - The comparator's large preamp gate shares charge with the hold
       capacitors and keeps memory of the last decision, so s1 takes the
       wrong sign when V_os1 is small against V_os3.
     - serious
     - Each decision's difference is formed on the hold capacitors, and the
       comparator inputs are equalised before every share.
     - ``decide.decide_wrong`` (held phase values from a table, the case
       and its mirror, through three cycles of the schedule).
   * - 4
     - The field reaches the comparator through two input pairs whose gains
       differ, so at 30 to 40 mT every decision is the sign of the pairs'
       mismatch.
     - serious
     - The held capacitors are cross-connected, so the common field term
       cancels before a single preamp pair.
     - ``decide.decide_wrong`` with a 40 mT common term.
   * - 5
     - The sense switches close on the edge that breaks the old bias path,
       so the new sense contact meets Cin at the wrong voltage and the
       amplifier clips.
     - serious
     - The old bias path opens at mid-clock 0, and the sense switches close
       at clock 1.
     - ``edge`` bench at every corner (peak OTA output and virtual-ground
       excursion in clock 1).
   * - 6
     - The hold instant shares its edge with the output chopper and the DAC
       step, so a late hold driver holds the output 20 % low.
     - serious
     - Every S&H holds at mid-clock 15, half a clock before the choppers flip.
     - ``make skew`` (track bench with the hold and chopper controls skewed
       by plus and minus 100 ps).
   * - 7
     - With a step register each, loops 1 and 2 move their common level
       after the lock.
     - serious if built
     - After the lock the pair moves only in cycles in which s1 and s2
       differ, by 1 LSB each, so c1 + c2 is fixed.
     - Icarus testbench ``tb_lock`` with s1 = (+, +, +) and s2 = (-, +, -).
   * - 8
     - A plain diode pseudo-resistor cannot meet droop, leakage and the DC
       point together, and at -40 C ngspice's gmin puts the virtual grounds
       at a rail.
     - serious
     - A translinear bias sets the pseudo-resistors' gate drive, so the
       threshold drops out of their current, and the reset switches and
       pseudo-resistors sit in their own p-wells tied to the outputs.
       ``held.ota_dc_diff_mv`` is 0.63 to 0.88 mV.
     - ``held.vgp_dc_v`` and ``held.vgn_dc_v`` beside ``held.bw_khz``, and
       ``held.ota_dc_diff_mv`` with mismatch samples at every corner.
   * - 9
     - Phase 1 ran on stale counter values, because the DAC took its code
       before the counters updated.
     - minor
     - Phase 1's code is reloaded in the clock of the update, before its S&H
       tracks.
     - Icarus testbench ``tb_loops`` (one counter state for each decision
       set); ``loop.converge_cycles``.
   * - 10
     - The PMOS pair leaves about 90 mV across its tail at ss_cold.
     - minor
     - Low-threshold pair at a 0.6 V common mode.
     - ``held.tail_margin_mv`` at ss_cold.
   * - 11
     - The plan's CI runs would take 45 minutes.
     - minor
     - Track bench of 32 cycles; loop bench under 8 minutes a run.
     - CI wall time, recorded in ``doc/runs/ci_time.rst``.
   * - 12
     - The output pins carry the chopped signal before it settles, so the
       mean over a phase is near 60 % of the settled value, while the
       benches averaged only the end of each phase.
     - serious
     - The demodulator drives OUTP and OUTN through a track-and-hold that
       follows the amplifier from clock 12 to mid-clock 15 of every phase,
       after the S&H copies have rejoined it at clock 8.
       Phase values are the mean of the output over the whole waveform.
     - ``loop`` and ``track`` figures, whose phase windows cover the
       whole record.
   * - 13
     - With one step register for loops 1 and 2, offsets of (+1, -1, 0, 0) mV
       collapse the step while c1 is near 19 of 40, and the lock then
       freezes an error of about 8 LSB along c.
     - serious
     - Loops 1 and 2 keep separate steps until both reach 1 LSB, and lock
       four cycles later.
     - ``split`` bench (loop bench with offsets of (+1, -1, 0, 0) mV);
       Icarus testbench ``tb_loops``.
   * - 14
     - A DC difference between the OTA outputs returns through the
       pseudo-resistors after the lock and is chopped into ripple at
       2 f_spin that no loop removes.
     - serious
     - The difference is held small by the pseudo-resistors' isolated wells
       and matched bias.
     - ``held.ota_dc_diff_mv`` of at most 2 mV at every corner with mismatch
       samples.

Review of the first circuit
---------------------------

The first complete circuit was read again block by block, its CI run was repeated, and several
testbenches were run with changed inputs. A cycle-level model of the loops' rules then worked
through moving fields and noise. The rows keep the numbering of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The sign-off run cost 372 core-minutes on the slowest machine seen, a loop run up to
       73 % of signoff's 30-minute time-out, so CI would not land on 2 cores.
     - serious
     - The loop, split and track testbenches end eight cycles after the loops have settled, the
       clock sets no breakpoints between its edges, the truncation tolerance is
       ngspice's own once the comparator's latch decides the same with it, and the decision
       testbenches run one short transient a decision.
     - ``doc/runs/ci_time.rst``: the loop run and the whole sign-off run measured side by side
       against the first circuit.
   * - R2
     - ngspice's devices are silent in a transient, so every decision was made on noise-free
       held values.
     - serious
     - A noise source in series with the plate's Hall term, at the held testbench's .noise
       density at its worst corner (19.0 nV/rtHz, ss_hot), in the loop, split, track and
       moving-field testbenches.
     - Every figure of those four testbenches.
   * - R3
     - The comparator's offset shifts s1 and s2 alike, so the lock freezes it in c1 + c2. Mismatch
       sample 3 at tt gave 44.6 uV at f_spin.
     - serious
     - The comparator's input polarity is swapped every second cycle and the logic undoes it.
       The cause of sample 3 is in "Comparator offset moved the nulls of all three loops".
     - ``offset.offset_uv`` (row decision_offset, ten samples at every corner); the stretch
       rows at tt.
   * - R4
     - The stability testbench kept simulating the schematic core after the layout landed,
       because it built the core from its own include and the drawn cell was the ccia.
     - serious
     - The drawn leaf is ccia_core, listed in ``cells`` with its layout and extracted netlist. It
       keeps the OTA's outputs (DP, DN) apart from the network they drive (OP, ON), and the
       stability testbench breaks both loops between them on the netlist that signoff hands it.
     - ``stability.pm_dm_deg`` and ``stability.pm_cm_deg`` on the extracted core;
       ``signoff/ccia.toml``.
   * - R5
     - A second, home-made route into the kit wrote its own model header for the recorded cases.
     - minor
     - The recorded cases are variant decks run through ``signoff sim`` with
       ``benches/variants/variants.toml``.
     - ``make release-phases``, ``make skew``, ``make field40``, ``make field-after``.
   * - R6
     - The loops limit-cycled by 1 LSB from cycle 10 on, and s3, taken over phases 1 to 4 of
       one cycle, read a moving field's slope as V_os3, so loop 3 followed the field.
     - serious
     - Loop 3 decides on the window from phase 2 to phase 1 of the next cycle, which a linear
       field does not move. After the lock each counter moves only after two net decisions.
     - ``field.field_ripple_uv`` (row moving_field); ``make field-after``; the Icarus
       testbenches and ``tests/test_model.py``.
   * - R7
     - Power-up into a 40 mT sine near 10 kHz: loops 1 and 2 chase the field's slope before the
       lock, which then freezes c1 + c2 7 to 10 LSB off.
     - serious
     - Before the lock, the common level moves only when two common decisions on windows one
       phase apart agree, and a linear field enters those with opposite signs.
     - ``field.field_ripple_uv`` at tt (power-up into 40 mT at 10 kHz).
   * - R8
     - No filter length suits every field frequency, and a long filter costs dither.
     - serious
     - The decisions themselves ignore a linear field, so the filter only has to answer noise
       and is two decisions long. The model's sweep puts the worst frequency for a field after
       the lock at 20 kHz.
     - ``make field-sweep`` and ``make field-after``, recorded in "Moving field".
   * - R9
     - A comparator row in mV at the preamp bounds the wrong quantity, because the sharing
       divides the held difference before the preamp.
     - serious
     - The decision-offset testbench drives held values through the demodulator's sharing
       into the comparator and prints the offset referred to the amplifier input, averaged over
       both swap states, with the first preamp stage's own offset beside it. The sharing stays
       at 0.42 or more for two held values and 0.59 or more for four.
     - ``offset.offset_uv`` at every corner with ten samples; ``offset.preamp_offset_mv``.
   * - R10
     - Model against transistors under noise is a coin toss.
     - serious
     - The comparison runs both sides without noise and after the lock.
     - The model's agreement row, built with the model.
   * - R11
     - The CPU caps leave the last piece of work no room.
     - serious
     - Each step of the work records its side-by-side ratio.
     - ``doc/runs/ci_time.rst``.
   * - R12
     - Each decision carries the comparator's whole offset, so the counters stop in a band;
       5.67 mV at ff_hot left 162 uV at f_spin.
     - serious
     - A second preamp stage (0.69 mV sigma).
     - ``gate_offset`` and ``comparator_offset`` rows.
