Input noise source stalled the whole-circuit transient
=======================================================

The first loop testbench with noise at the amplifier input stopped 0.5 us into the supply ramp
with "timestep too small". With the noise source at zero amplitude it still stopped there, and
a later version that ran took over six minutes for 12 us, where the same deck without the noise
node takes about 25 s.

Cause
-----

Two things. trrandom holds each value and steps instantly to the next, and its step times met
the clock's edges, so the time step collapsed at the first coincidence. Separately, the noise
node was touched only by its source and by the plate model's controlling expressions. With
nothing else on that node, every time point needed several times the usual Newton iterations,
whatever the source was (a zero DC source showed the same).

Fix
---

The noise is now a file of unit Gaussian values every 40 ns (benches/noise.py, fixed seed),
read by XSPICE's filesource with linear interpolation and scaled to the held testbench's
density in a B source, and each of the two source nodes carries a 1 kohm resistor. filesource
sets no breakpoints. A PWL source with the same data set one at every value and added about a
fifth to the time points (8948 against 7644 for 12 us).

Runs
----

All figures are plain ngspice runs of the loop deck that signoff wrote at tt, cut to 1.5 us,
4 us or 12 us, in a scratch folder, with and without the noise source, its resistors, a PWL
source and filesource. The counts of time points are from ``rusage all``.
