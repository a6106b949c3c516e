Design
======

tarn-spin biases a four-contact Hall plate in four directions, one per phase of 1 us, and reads
the contacts across the bias through a capacitively-coupled chopper amplifier of gain 100. The
plate's offset differs from phase to phase. Three loops measure that difference by sign once per
spinning cycle and cancel it with charge on the amplifier's virtual grounds, so the output carries
the Hall voltage with little ripple at f_spin (250 kHz) and 2 f_spin.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - VDD, VSS
     - 1.62 to 1.98 V supply
   * - IREF
     - 10 uA reference current, sunk from the pin
   * - VDACL, VDACH
     - DAC levels, 25 mV apart near 0.3 V (0.300 and 0.325 V in the testbenches)
   * - clk
     - 16 MHz clock; a spinning cycle is 64 clocks
   * - rst_n
     - asynchronous reset, active low; needs at least one clock edge while it is low
   * - A, B, C, D
     - plate contacts in order around the plate
   * - OUTP, OUTN
     - held differential output, 100 times the Hall voltage, for a capacitive load of 2 pF

Phases
------

Phase k (1 to 4) drives the plate current from A to C, B to D, C to A and D to B, and senses
(B, D), (C, A), (D, B) and (A, C), so the Hall voltage has the same sign in every phase. Both
choppers multiply by c = (+1, -1, +1, -1). The logic's events inside a phase are:

.. list-table::
   :header-rows: 1

   * - Clock
     - Event
   * - 0
     - sense switches open, choppers flip, DAC takes the phase's code, new bias path on
   * - mid 0
     - old bias path off (make before break)
   * - 1
     - sense switches close
   * - 8
     - both S&H copies of the phase rejoin the amplifier; in phase 1 the counters update and the
       DAC reloads phase 1's code
   * - 12
     - the output track-and-hold follows the amplifier
   * - mid 15
     - the copies and the output hold

The decisions use held copies only: s1 in phase 3 (equalise at clock 1, share at clocks 2 and 3,
latch at clock 3, read at clock 4), s2 in phase 1 at the same clocks, and s3 in phase 1 three
clocks later (read at clock 7).

The copies come back from a decision near the common mode. They rejoin at clock 8 and the pins
only at clock 12, so the amplifier has recharged the copies before the pins see it, and the pins
never show the chopper's transient at the start of a phase.

Loops
-----

The decisions are s1 = sign(V1 - V2), s2 = sign(V3 - V4) and s3 = sign((V1 + V2) - (V3 + V4)),
where Vk is the held value of phase k. Counters c1 to c3 are 8-bit and saturate at plus or minus
127. Phase k's code is -(c1 + c3), c1 - c3, -c2 + c3 and c2 + c3, and the DAC receives that code
times c_k as a sign and a magnitude. One LSB is a 20 fF unit switched across 25 mV, which is 25 uV
at the input.

Each loop's step starts at 8 LSB and halves at each reversal of its own decision down to 1 LSB.
Loops 1 and 2 keep separate steps until both have reached 1 LSB. Four cycles later, in the first
cycle in which s1 and s2 differ, their common level c1 + c2 is frozen, because it also cancels
the charge that Cin kept along c when reset was released. The two counters then straddle their
targets, so the frozen level is within 1 LSB. From then on the pair moves only in cycles in which
s1 and s2 differ. Loop 3 counts
in every cycle. In the loop testbench (offsets of +1.0, -0.5, +0.3 and -0.8 mV) the counters
settle by cycle 8 or 9 near c1 = 30, c2 = 21 and c3 = 10 (``make release-phases``, recorded in
"Amplifier reset released in each phase").

Reset
-----

While rst_n is low the plate is biased in phase 1, the Cin input plates are shorted together,
each virtual ground is tied to its OTA output, and every counter is zero. After rst_n rises the
sequencer starts on the third rising clock edge, and the amplifier's reset is released at clock 0
of phase 1 two cycles later.

Measurement
-----------

A phase value is the mean of the output difference over the 1 us during which the pins present
that phase, from clock 12 of the phase to clock 12 of the next, so the windows cover the whole
waveform. Input-referred values are the phase values divided by 100. The ripple extractor
(``model/ripple.py``) gives the peak amplitudes of the f_spin and 2 f_spin lines of a record of
whole cycles, and the larger line of each cycle, from which the convergence cycle follows.
