Logic outputs unknown until the first clock edge under d_cosim
===============================================================

The first build of the logic reset every register through an ordinary asynchronous
reset on rst_n, and nothing else. The Icarus testbenches passed, but a short ngspice
deck that ran the compiled logic through d_cosim showed every control at 0 V until the
first rising clk edge, and only then at its reset level. For that time the plate source
had no bias path (top and bot all low) and the amplifier was not held in reset.

Cause
-----

The Icarus shim of d_cosim writes the first level of each input (rst_n low) when the
simulation starts, before any process waits on it. The falling edge of rst_n is never
seen, so the registers stay unknown until a clock edge finds rst_n low. A testbench
that drives rst_n low from an initial block does produce the edge, which is why the
Icarus benches missed it.

Fix
---

Every output is now also forced to its reset level by rst_n itself, through one gate
(AND with rst_n for a low reset level, OR with its inverse for a high one). The
registers behind the gate are reset at the same time, so no gate has two inputs moving
together and the outputs stay glitch-free. The reset testbench keeps a second copy of
the logic whose rst_n starts low without an event, as under d_cosim, and checks that
its outputs sit at their reset levels from 1 ps on. With the fix, the same deck shows
the reset levels from the first d_cosim output event (its delay parameter, 1 ns by
default).

Runs
----

The missed reset was seen in a short ngspice deck of the compiled logic through d_cosim, without the PDK, which the project does not keep. The reset testbench in tests/rtl covers the fix under make test.
