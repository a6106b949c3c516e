Settled record written without its vectors
==========================================

The first loop, split and track runs with the shared record writer (benches/record.spice) ended
without a record: ngspice printed 'RHS "tran2.vout, points - 1]" invalid' for each vector and
then "no such vector vout", and every figure of the three testbenches was reported as not
measured.

Cause
-----

The writer cut each vector with ``{$even}.$name[0, points - 1]``. In ngspice's control language
``$name[...]`` indexes the list variable ``name``, so the range was taken by the variable
substitution and the rest of the line no longer parsed.

Fix
---

Each vector is first copied whole from the padded plot (``let whole = {$even}.$name``) and cut
in a second ``let``. A short deck that stops a transient, pads it with linearize and
writes two vectors through the writer gave the expected rows up to the stop and none after it.

Runs
----

``signoff sim signoff/tarn_spin.toml loop split track --corner tt`` on 2026-12-21, before and
after the fix; the second gave every figure.
