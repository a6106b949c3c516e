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
     - held differential output, 100 times the Hall voltage, for a capacitive load of 2 pF.
       Fields up to 40 mT are in range (4 mV of Hall voltage, 0.4 V at the output). With a
       40 mT field moving at 40 kHz from power-up, the model's eight-cycle ripple reaches
       120.6 uV in the worst of 200 seeds, and up to 30 kHz it stays under 100 uV (see the
       record "Moving field").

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
   * - 1 to 7
     - the comparator decides on held copies (two decisions in phase 1, one in phase 2); c1 and c2
       update at clock 7 of phase 1, and the DAC reloads phase 1's code
   * - 8
     - both S&H copies of the phase rejoin the amplifier
   * - 12
     - the output track-and-hold follows the amplifier
   * - mid 15
     - the copies and the output hold; at the end of phase 2, c3 updates and takes effect from
       phase 3

The copies come back from a decision near the common mode. They rejoin at clock 8 and the pins
only at clock 12, so the amplifier has recharged the copies before the pins see it, and the pins
never show the chopper's transient at the start of a phase.

Decisions
---------

Each decision follows the same sequence: the comparator inputs are equalised at clock 1, the
chosen copies are shared onto them at clocks 2 and 3, the latch fires in clock 3 and the result
is read at clock 4. In phase 1 a second decision can follow at clocks 4 to 7. Six share lines
select the copies and their polarity:

.. list-table::
   :header-rows: 1

   * - Line
     - Copies
     - Connection
   * - share0
     - A of phases 1 and 2
     - V1 plus, V2 minus
   * - share1
     - A of phases 3 and 4
     - V3 plus, V4 minus
   * - share2
     - A of phases 3 and 4
     - V3 minus, V4 plus
   * - share3
     - B of phases 1 and 4
     - V1 plus, V4 minus
   * - share4
     - B of phases 2 and 3
     - V2 plus, V3 minus
   * - share5
     - B of phases 2 and 3
     - V2 minus, V3 plus

In phase 1 the comparator sees window F, the four copies A held in the last cycle. In phase 2
it sees window R on copies B: V1 of this cycle, held half a clock before, with V2, V3 and V4 of
the last cycle. Window R runs from phase 2 to phase 1, so its V1 + V2 and V3 + V4 lie at the
same mean time, and a field that moves linearly adds nothing to (V1 + V2) - (V3 + V4). In window
F the same sum picks up four times the field's change over a phase, which is what made loop 3
follow a moving field before.

The comparator's input polarity is swapped every second cycle, in phase 3, and the logic inverts
the swapped decisions. Its offset therefore enters half the decisions with each sign, and its
mean cancels. Each decision still carries all of it, though, and while a loop's residual lies
within that offset the loop's decisions follow the swap and not the residual, so the counters
can stop anywhere in the band. The comparator's two-stage preamp keeps the band small (see
"Comparator").

Loops
-----

Counters c1 to c3 are 8-bit and saturate at plus or minus 127. Phase k's code is -(c1 + c3),
c1 - c3, -c2 + c3 and c2 + c3, and the DAC receives that code times c_k as a sign and a
magnitude. One LSB is a 20 fF unit switched across 25 mV, which puts 0.5 fC into the 20 pF of
Cin and equals 25 uV at the input. With V_os1 alone, c1 settles at V_os1 in LSB. The loops run in
three stages.

Start-up. Each cycle loop 2 takes s2 = sign(V3 - V4) and loop 1 takes s1 = sign(V1 - V2), both
from window F, and loop 3 takes s3 from window R. Each step starts at 8 LSB and halves at each
reversal of the loop's own decision. This stage ends once the steps of loops 1 and 2 are both
down to 4 LSB.

Settling. Loops 1 and 2 now move along their difference c1 - c2 and their common level c1 + c2,
in cycles that alternate. A difference cycle decides sign((V1 - V2) - (V3 - V4)) on window F,
which a linear field does not move, and loop 3 decides as before. A common cycle decides
sign((V1 - V2) + (V3 - V4)) twice, on window F and on window R. A linear field adds the same
amount to the two with opposite signs, so the common level moves only when both agree, and a
field's slope can stop it but never push it the wrong way. Both steps start at 2 LSB and halve at
reversals, and a one-LSB common move goes to c1 and c2 in turn. Once both steps are at 1 LSB and
two common cycles have passed, the first common move that reverses the last one freezes c1 + c2.
The common level then cancels the charge that Cin kept along the chopper sign when reset was
released (see "Start-up charge on Cin" in the design review).

Locked. Each cycle again decides s2, s1 and s3. The pair moves by 1 LSB in opposite directions,
so c1 + c2 stays fixed, after two net decisions from cycles in which s1 and s2 differ. Loop 3
moves by 1 LSB after two net decisions of s3. A linear field enters s1 and s2 alike, so it
cannot make them differ, and it does not enter s3 at all. The filter of two decisions halves the
wander that noise gives the counters.

The rules are modelled cycle by cycle in ``model/logic.py`` and ``model/loop.py``, which the
Icarus testbenches' reference loops follow as well. With the loop testbench's offsets (+1.0,
-0.5, +0.3 and -0.8 mV) the counters settle near c1 = 30, c2 = 22 and c3 = 10.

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
(``measure/ripple.py``) gives the peak amplitudes of the f_spin and 2 f_spin lines of a record of
whole cycles, and the larger line of each cycle, from which the convergence cycle follows. With a
moving field, ``measure/error.py`` takes off each phase value the Hall voltage that the plate
model made at that phase's hold instant, and the lines are those of the error.

The loop, split and track testbenches run until the loops have settled. They stop at cycle 16,
and every two cycles from there, to look at the record so far, and they end once eight cycles
follow the last cycle whose larger ripple line tops 100 uV, with one to spare, or at cycle 48.
Every figure of theirs is taken over the record's last eight cycles, which are then the eight
cycles after convergence, and the convergence figure reads beyond the 40-cycle row if the loops
had not settled before them. The moving-field testbench records 32 cycles and looks at every
eight-cycle window from cycle 17 on, because its phase values carry the field and cannot show
when the loops have settled. When ngspice pauses the transient at such a stop, it prints the
message of the last time step that it rejected and retook, "Too many iterations without
convergence", after "doAnalyses:"; a transient that fails prints "timestep too small" instead.
A record whose transient ended early is padded with zeros by linearize, so the measurement
refuses a record in which the phase-1 holds stop before its last whole cycle.

The whole-circuit testbenches carry the amplifier's noise as a source in series with the plate's
Hall term, at the input-referred density of the held testbench's .noise at its worst corner
(19.0 nV/rtHz at ss_hot), white well beyond the amplifier's bandwidth. It is about 25 uV rms on
each held value, so a decision near its null is close to a coin toss, as on a chip. ngspice's own
devices are silent in a transient.

Blocks
------

Plate bias
~~~~~~~~~~

The plate bias (cell plate_bias) copies the 10 uA that the testbench sinks from IREF into three
outputs. Every output unit is a 16/4 lvt PMOS under a cascode, and all the cascodes share one gate,
PC.

.. list-table::
   :header-rows: 1

   * - Output
     - Units
     - Current
   * - IPLATE
     - 100
     - 1 mA
   * - IB_OTA
     - 2
     - 20 uA
   * - IB_CMP
     - 1
     - 10 uA

The reference XP1 is a plain diode of the same unit. We first cascoded it as well, but at ff 125 C
IREF sat so high that the reference's cascode went into triode (see "Plate source: cascoded
reference out of range"). Without a cascode the diode sees a larger drain voltage than the output
units do, and L=4 keeps the ratio error from that difference under 1 %.

PC has its own branch. XP3 takes 10 uA from the reference, a long NMOS mirror (XN1 and XN2) returns
it, and it flows through the diode XP5. XP5 has a W/L of 1/3 against the unit's 4. That puts PC low
enough for the drains of the output units to sit near the diode's own voltage, so the ratio holds,
and it still leaves 0.5 V of compliance at 1.62 V. XP3 has no cascode, because with PC on the
cascode's gate this branch had a second operating point with no current.

XC1 decouples the mirror gate from the supply against the plate's switching steps.

Switch matrix
~~~~~~~~~~~~~

The switch matrix (cell spin_matrix) connects the plate source to one contact, VSS to the opposite
contact, and the other two contacts to the amplifier inputs (SENP and SENN). The pair and polarity
of each phase are fixed by the wiring of the sense switches.

.. list-table::
   :header-rows: 1

   * - Switch
     - Devices (W/L in um)
     - On resistance
   * - bias source (top0 to top3)
     - NMOS 100/0.15 and lvt PMOS 200/0.35
     - under 60 ohm at every corner
   * - bias sink (bot0 to bot3)
     - NMOS 40/0.15
     - 30 ohm at ss 125 C
   * - sense (sense0 to sense3)
     - NMOS 10/0.15
     - about 110 ohm at tt

The source switches are transmission gates, because the top contact moves from 0.5 V with a cold
plate to 0.85 V with a hot one. The NMOS carries the current when the plate is cold, and the lvt
PMOS when it is hot. The sense switches are in the signal path. Two of them in series add 2 nV/rtHz
to the plate's own 3.2 nV/rtHz.

Every switch has a driver of two inverters (spin_driver). Its first stage drives the PMOS gate of a
transmission gate, about 0.6 pF, and the second stage, in about 1 ns.

DAC
~~~

The DAC (cell dac) puts the loops' correction on the virtual grounds as charge. There is one array
on each virtual ground (VGP and VGN), and each array has binary groups of 1 to 64 units of 20 fF.
The unit is a MIM capacitor drawn 3.01 um square, which the kit's model makes 20 fF (2 fF/um2 over
the drawn size plus 0.15 um). Each group is a single instance with m, which holds the ratio between
groups at every capacitor corner. We set mult to the same count, because the kit's model divides its
mismatch draw by the square root of mult, and the group then has the mismatch of that many units in
parallel.

Each array has a level node, which is at VDACH while that array holds the code and at VDACL
otherwise. The sign chooses the array. With sign low the VGP array holds the code, and with sign
high the VGN array. A bottom plate goes to its level node when its magnitude bit is set and to VDACL
when it is clear. Every group therefore needs only two switches. For example, a magnitude of 5 with
sign low puts groups 0 and 2 of both arrays on their level nodes, and only the five units on VGP
step from VDACL to VDACH.

The plates sit near 0.3 V, where NMOS switches alone have 1.3 V of drive. The level switches are
8 um wide and carry the whole array's 64 fC in under 1 ns. The bottom-plate switches follow their
group (0.42 um up to 8 units, 0.84 um for 16 and 32, and 1.68 um for 64), which gives 1 ns for the
largest group at ss_cold. The estimated wiring puts about 5 % of each group's capacitance on its
bottom plate to substrate.

Amplifier
~~~~~~~~~

The amplifier (cell ccia_core) is the input chopper, Cin of 100 units of 200 fF on each side, the OTA
with Cf of one unit from each virtual ground to the opposite output, and the output chopper. Cin and
Cf use the same unit (10 um square with the kit's 0.15 um edge), which holds the gain of 100 at
every capacitor corner. Their top plates are on the virtual grounds, and the bottom plates of Cin
load the chopper side with their capacitance to substrate.

The input chopper is NMOS of 10 um, about 100 ohm at ss_cold, and the two in the signal path add
1.8 nV/rtHz. The output chopper passes 0.4 to 0.8 V at ss_cold with low-threshold NMOS alone. At
10 um it stays under 300 ohm over that swing and gives 1 ns against the 3.5 pF load.

Both choppers switch on straight and cross, which must never be high together, because the chopper
would then short its two inputs. The chop driver makes them non-overlapping with two cross-coupled
NOR gates. Straight is NOR(chopb, cross) and cross is NOR(chopd, straight), where chopb is chop
inverted and chopd is chopb inverted again. When chop rises, chopb falls first, but straight can
only rise after chopd has pulled cross low. When chop falls, chopb pulls straight low, and only then
can cross rise. Each NOR has two PMOS of 8 um in series, which charge the 70 fF of chopper gates on
its line in about 250 ps (10 to 90 % at tt), while cross falls through mid-rail about 140 ps
before straight rises. The inverters in front are minimum devices, and so is the reset driver,
because the reset switches need no fast edge.

While rst is high, XRSI shorts the two Cin input plates and XRSP and XRSN tie each virtual ground to
its OTA output. The plate short must be small against the source's 1 kohm (plate, sense and chopper
switches), or Cin keeps part of the field. At 40 um it is 15 to 30 ohm and leaves 2 to 3 % (see "Cin
kept half of the field through reset"). The virtual-ground switches are minimum devices in isolated
p-wells tied to their OTA output, which leaves no junction on a virtual ground biased to leak.

The pseudo-resistors are one small NMOS (0.42 x 1 um) a side, across Cf and in the same p-well as
the reset switch. A larger one (1 x 10 um) with its body on the output adds a model transcapacitance
of several fF across Cf, which moved the gain (see "Closed-loop gain above the capacitor ratio").

Their gate voltage VPR comes from a weak-inversion translinear loop. XQ3 is a diode from QX to VCM,
XQ1 is a follower from QX down to QY, and XQ2 is a diode from VPR down to QY. The pseudo-resistor's
Vgs is therefore Vgs(XQ3) + Vgs(XQ2) - Vgs(XQ1). XQ3 copies the pseudo-resistor m3 times, XQ1 and
XQ2 are m1 and m2 copies of one shared unit, and every body sits on its own source. The thresholds
then cancel at every corner, and each pseudo-resistor carries I3 I2 m1 / (I1 m2 m3), a few pA, for
R Cf of 0.3 ms (ff_hot) to 1.5 ms (ss_cold). The multiples m3 of 20 and m2 of 120 set the pA level
while each device stays in weak inversion. The earlier PMOS pseudo-resistor is described in
"Pseudo-resistor out of range at ff_hot with a PMOS replica bias".

.. list-table::
   :header-rows: 1

   * - Current
     - Source
     - Value
   * - I3, into XQ3
     - XB3, 1:570 from PB
     - 35 nA
   * - I2, into XQ2
     - XB2, 1:190 from PB
     - 0.1 uA
   * - I1, out of QY
     - XB1, 1:10 from IB_OTA
     - 2 uA

The amplifier keeps the OTA outputs (DP and DN) apart from the network that they drive (OP and ON),
and the top level joins them. The stability testbench breaks the differential and common-mode
loops at that point.

.. list-table::
   :header-rows: 1

   * - Port of ccia_core
     - Use
   * - VDD, VSS
     - supply
   * - IB_OTA
     - 20 uA bias unit from plate_bias, into the core
   * - INP, INN
     - plate voltage from the spin matrix
   * - VGP, VGN
     - virtual grounds, where the DAC puts its charge
   * - OUTP, OUTN
     - chopped output to the demodulator
   * - chop, rst
     - chopper phase and amplifier reset from the logic
   * - DP, DN
     - OTA outputs
   * - OP, ON
     - network side of the outputs (Cf, feedback reset, pseudo-resistors, CMFB sense, output
       chopper), joined to DP and DN at the top level

OTA
~~~

The OTA is a fully differential folded cascode with an lvt PMOS input pair, boosted NMOS cascodes
and a common-mode feedback made of two differential pairs. Every current is a multiple of a 20 uA
unit taken from IB_OTA.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - Current
   * - bias units (NMOS 24/4, PMOS 40/2)
     - XNB, XNP, XPB, XPR, XNS
     - 20 uA
   * - tail, 44 units
     - XPT
     - 880 uA
   * - CMFB share of the tail, nominal
     - XNT, XNL
     - 120 uA
   * - input pair, each side
     - XP1, XP2
     - 380 uA
   * - sinks, 22 units each
     - XN1, XN2
     - 440 uA
   * - folding branch, 3 units each
     - XP3 to XP6, XN5, XN6
     - 60 uA
   * - cascode gates and VCM, each
     - XPN, XNQ, XPV
     - 10 uA
   * - CMFB pairs, 3/4 unit each
     - XPT1, XPT2
     - 15 uA
   * - cascode boost, 3/4 unit
     - XBT
     - 15 uA (5 uA in each input)
   * - start-up
     - XSU
     - about 1 uA

The NMOS units run at the sinks' density and sit under cascodes like the sinks, and their ratios
therefore hold at the folding nodes. The PMOS unit has a Vdsat near 0.15 V. It is low-threshold to
keep PB near 0.8 V at ss_cold, and its cascode on VCP gives it the source-drain voltage of the top
sources.

The sinks do not copy the plain unit. The tail sees 0.23 V (ss_cold) to 0.85 V (ff_hot) across it,
so its current strays from the unit's by several percent, and the CMFB would have to take that up as
a common-mode error. Instead a tail unit (XPR) works into a copy of the pair (XPRR, 42 um at 20 uA,
which is the pair's density, with its gate at VCM). It strays alike, and the sinks take their
reference from it (see "OTA output common mode off by up to 135 mV").

Each cascode gate is set by 10 uA through a replica and a resistor. XRN sets NCS, which the boost
copies onto the folding nodes. At 0.23 to 0.27 V they keep the NMOS cascodes saturated with the
outputs 0.2 V below their common mode at ss_cold. XRP gives the top sources 0.45 to 0.54 V, where
they keep an intrinsic gain of 67 or more. At 0.27 V that gain fell to 8 at ff_hot.

The bias has a second state with no current. With no bias current VCN sits at 0 and holds the bias
cascodes off. A long PMOS (XSU) therefore always feeds VCN about 1 uA, which lifts VCN by some 20 mV
once the bias runs (see "OTA bias with no current after power-up").

VCM is 0.15 VDD plus 10 uA into 32 kohm. The ss corners pair a low supply with high resistors, and
the ff corners the reverse, so the two terms offset each other and the outputs sit at 0.58 to
0.61 V (the virtual grounds of the held testbench, which follow them through the pseudo-resistors, sit at 0.582 to 0.609 V over the four corners). The 0.8 pF of XCV keeps supply noise on VCM below the CMFB bandwidth.

The input pair carries 380 uA in a W/L of 800, which keeps it near weak inversion with 4.2 mS at
125 C for the settling. L=1 triples its output resistance over L=0.5 for the DC gain. The sinks are
2112 um2 each, which keeps their flicker noise within the 10 kHz budget.

The folding nodes see the pair and the sinks, about 160 uS, so an NMOS cascode alone leaves the OTA
near 70 dB. A three-input PMOS pair (XBR, XBN and XBP) compares FN and FP with NCS and drives the
cascode gates, which lifts the gain to 95 dB or more. Each boost amplifier must invert. When FN
rises, less current flows from XBN into its 5 uA load, BOOSTN falls, and XN5 passes less current, so
the sink pulls FN back down. A common-gate NMOS with its source on the folding node would not
invert. It would close a positive loop and can latch with the folding nodes at VSS (see "Closed-loop
gain under the row at ff_hot"). XBR holds the common mode of both folding nodes at NCS. The inputs
are regular-threshold devices, which puts BTAIL 0.24 V or more above the cascode gates at every
corner, and their W/L of 80 keeps them in weak inversion for the most gain for the current. The
loads are 1/4 unit at L=4, so the gds of the inputs sets a gain of 60 to 100. Because the boost
supplies the gain, the NMOS cascodes need only L=1 (60 uA, Vdsat near 0.1 V), and their 0.5 pF of
gate keeps the boost loop fast. The PMOS side is not boosted, so its cascodes keep L=2 for an
intrinsic gain near 150.

The common-mode feedback compares each output with VCM in its own pair (XC1 and XC2 for SENP, XC3
and XC4 for SENN). The reference sides of both pairs are summed in the diode XN7 (node CMR) and
mirrored 1:8 into XNT and XNL, which take current from the tail to VSS. When the output common mode
rises, more current flows in the reference sides, more of the tail goes to VSS, the NMOS cascodes
take more current from the outputs, and the outputs fall. Because that share is common mode, these
small devices add no differential noise. The pair inputs have a W/L of 160 at 7.5 uA for weak
inversion, the most transconductance for the current. The diodes are small to keep the CMR pole
high, and XN8 only matches the drain voltages.

From clock 0 to clock 8 the demodulator is off the outputs, which then carry under 1 pF. The full
1:8 would then cross over at 50 to 70 MHz, where the folding-node and CMR poles leave 7 to 24 deg of
phase margin. The mirror is therefore split. XNT (9/32 of it) stays on CMR, and XNL (23/32) takes
its gate through 300 kohm and 1.8 pF, so above 1 MHz only XNT acts. The loop then crosses at 16 to
26 MHz with the light load and at 3 to 5 MHz loaded, and at DC the whole 1:8 still acts. Cutting the
whole ratio instead would triple the output common-mode spread from mismatch (see "OTA common-mode
loop near oscillation with the demodulator off").

Layout of the amplifier
~~~~~~~~~~~~~~~~~~~~~~~

ccia_core is drawn by one Magic script, ``layout/ccia_core.tcl``, which ``make layout`` runs.
Every device comes from the kit's generators with its own guard ring, and the script wires the
fingers itself. Each source-drain net gets a metal2 bar across its stripes, each gate net a
metal2 bar over its poly contacts, and from every bar a metal3 stub rises to a channel above its
row, where each net of the row has one metal4 track. The core is 812 x 228 um. The Cin and Cf
array takes the left 257 um, and three rows of devices stand to its right:

- the signal path next to the array: input chopper and its driver, reset switches, the isolated
  feedback switches and pseudo-resistors, input pair, sinks, boost and NMOS cascodes,
- the tail with the CMFB lag, the top sources and cascodes, the CMFB and the output chopper,
- the bias: pseudo-resistor bias, VCM reference, bias core, cascode gates and tail replica.

A net that two rows share, and every port, has a vertical metal3 spine between the array and the
rows, and the ports are labelled on their spines. The array's own nets reach it through seven
metal3 spines at its right edge.

.. image:: layout.png
   :width: 100%

Matched devices share one diffusion where their sources are common. The input pair is 80 fingers
of 20 um in the order ABBA, each unit two fingers around a drain, with a shorted dummy at each end.
The sinks are 24 fingers of 22 um each in the same order, and the tail is 88 fingers in one row.
The CMFB pairs and the three-input boost pair have rows of their own. The NMOS cascodes, the top
sources and the top cascodes differ in both source and drain, so each is drawn as four separate
devices in the order ABBA. XQ1 takes the centre unit of the row that XQ2 fills.

The array has 14 rows of 19 units. The inner 12 x 17 hold 100 Cin units of each side, alternating
in a pattern that is mirror-symmetric about the centre column, with Cf of both sides at the centre
and a ring of dummies around them. Both Cin centroids fall on the array's centre. Bottom plates
drop to metal2 buses in the gaps between unit rows, top plates reach metal4 buses, and no wire
crosses another unit's capacitor. The dummies have both plates on VSS.

The feedback reset switches and pseudo-resistors of each side, XQ3, and XQ1 with XQ2 each sit in an
isolated p-well over deep n-well, its n-well ring on VDD, because their bodies are on OP, ON, VCM
and QY.

The first tracks of the signal row's channel are the array's nets, with VSS between the two
virtual grounds and VDD above them. A coupling from a virtual ground to an output adds to Cf, where 1 fF is 0.5 % of the
gain. In one drawing an output track ran two tracks from a virtual ground, and the core
testbench of ``signoff/ccia.toml`` gave a gain of 80.

Signoff extracts the GDS with capacitance only (``signoff extract``), and ``layout/merge.py``
turns its 511 transistor fingers, 268 capacitor units and 26 resistor segments into the
schematic's devices, with nf and m as the schematic writes them. The shorted dummies are dropped
and their junctions, which Magic gives the whole shared diffusion of their row, go to a device on
the same net. Couplings under 1 fF go to VSS except on the virtual grounds. The merged netlist has
one more capacitor than the schematic, the 64 dummy units on VSS. Every testbench that holds the amplifier simulates that netlist,
and ``signoff/ccia.toml`` checks the core alone (DRC in KLayout and Magic, LVS, and its
closed-loop gain and bandwidth driven by the plate and loaded by the demodulator).

The counts below are those of ``make layout`` on this design.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Transistors
     - Capacitors
     - Resistors
     - Wiring capacitances
   * - schematic
     - 78
     - 6
     - 5
     - none
   * - extracted by Magic
     - 511 fingers
     - 268 units
     - 26 segments
     - 545
   * - merged
     - 78
     - 7
     - 5
     - 346

Demodulator
~~~~~~~~~~~

Each phase has two differential copies (A and B), each a pair of 0.5 pF MIM capacitors behind
1 um low-threshold NMOS switches. All copies of a phase track from clock 8 to mid-clock 15. The
share switches connect copies onto the comparator inputs CMPP and CMPN after the equaliser has
shorted them, and the six share lines (see "Decisions") pick copies and polarity, so the field
term cancels on the held capacitors and the comparator sees one small difference. The share
drivers pull up through a long PMOS, so a share switch closes only after the equaliser has opened.

Against the comparator's input capacitance the sharing passes 0.45 of a held V_os1 and 0.62 of a
held V_os3 to the preamp gates at tt (0.42 and 0.59 at ff_hot, 0.47 and 0.64 at ss_cold), as the
decision-offset testbench measures. Note that each held value keeps about 9 % of the step from the
phase before, because the pins still hold the last phase when the copies start to track. The
decision testbench's cases are chosen so that this coupling never turns a sign (see "Demodulator:
phase memory couples the decisions").

The output track-and-hold follows the amplifier from clock 12 to mid-clock 15 through low-threshold
transmission gates into the 2 pF pin load and a 0.25 pF internal hold.

Comparator
~~~~~~~~~~

The comparator (cell comparator) takes the sign of CMPP - CMPN at each latch pulse. The inputs
pass a polarity swap of four low-threshold NMOS switches, which the logic turns over every
second cycle (see "Decisions"), and then two resistively loaded stages of low-threshold PMOS
pairs. A StrongARM latch with a PMOS input pair decides on the second stage's outputs, and an SR
latch of NAND gates holds the result for the logic.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Current
     - Gain
   * - first preamp stage
     - XMPP, XMPN, 600/1 in 24 fingers, well on VDD; 25 kohm loads
     - 20 uA a side
     - 6.4 to 6.9 (ff_hot), 7.3 to 7.9 (tt)
   * - second preamp stage
     - XMQP, XMQN, 96/1 in 4 fingers, well on VDD; 25 kohm loads
     - 20 uA a side
     - 6.4 (ff_hot) to 8.6 (ss_cold)
   * - latch
     - StrongARM, input pair XML1 and XML2 96/0.35, narrow and wide tails
     - from the supply while it decides
     -

Both stages sit at about 0.5 V, so the latch pair has over 1 V of gate drive, and the latch
alone decided 10 uV within a nanosecond at every corner (see "Comparator: the StrongARM latch
raced the wrong way"). That gate drive also gives the latch a gain near one before its
NMOS regeneration pair (4/0.15) turns on, so the latch alone has about 10 mV of offset at its
inputs at ff_hot. The second stage is there to divide it. The first stage's pair is sized for
the least offset referred to the amplifier input, which is reached when its gate capacitance
equals the held capacitance that it shares with (see "Comparator: each decision still carries
the offset"), and it sets most of what is left. The comparator draws 101 uA at tt and 109 uA
at ff_hot when idle.

The offset budget below gives each group's share of the offset at the comparator inputs, one
sigma. Each share is the threshold's sensitivity to that device's threshold voltage (or to its
resistance), found on the comparator alone, times the kit's mismatch for the device's area.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - first-stage pair
     - 0.58 mV
     - 0.58 mV
     - 0.59 mV
     - 0.58 mV
   * - first-stage loads
     - 0.13 mV
     - 0.12 mV
     - 0.14 mV
     - 0.15 mV
   * - second-stage pair and loads
     - 0.19 mV
     - 0.17 mV
     - 0.18 mV
     - 0.21 mV
   * - latch
     - 0.09 mV
     - 0.05 mV
     - 0.08 mV
     - 0.27 mV
   * - total
     - 0.63 mV
     - 0.62 mV
     - 0.64 mV
     - 0.69 mV

The swap turns this offset over every second cycle. The mean over the two swap states cancels,
and the decision-offset testbench holds it within 10 uV of V_os at the amplifier input (row
decision_offset). A single decision carries the whole offset, which for a decision on two held
values is about 27 uV of V_os1 for each mV at the comparator inputs at ff_hot, and for one on
four held values about 19 uV of V_os3. The same testbench prints it for each swap state
(straight_offset_mv and crossed_offset_mv), and the rows comparator_offset_straight and
comparator_offset_crossed hold the mean plus and minus 3 sigma over ten samples within 2.1 mV,
3 sigma of the ff_hot estimate above. Over 20 samples at ff_hot the measured offset is 0.48 mV
rms, and the largest single-decision offset referred to the amplifier input is 23.8 uV.

The gate-offset testbench puts 2.1 mV in series with the gate of XMPP, after the swap, in a copy
of the comparator that ``benches/gate_offset.py`` writes, and runs the loop testbench at ff_hot
with nominal devices and no input noise, once with each sign and its own plate offsets (rows
gate_offset_ripple_fspin, gate_offset_ripple_2fspin and gate_offset_convergence). Noise is left
out, because it would dither the decisions through the band.
The sign-off runs it at ff_hot, and it ran once at the other corners with the same comparator
(``signoff sim signoff/tarn_spin.toml gate_offset --corner tt,ss_cold,ss_hot``, extracted
amplifier). The ff_hot column is the sign-off run of the fifth pair of "CI time":

.. list-table::
   :header-rows: 1

   * - Gate source
     - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - -2.1 mV
     - ripple at f_spin, 2 f_spin (uV)
     - 19.7, 5.2
     - 13.1, 23.8
     - 11.0, 24.2
     - 31.2, 1.2
   * - -2.1 mV
     - convergence (cycles)
     - 8
     - 8
     - 8
     - 10
   * - +2.1 mV
     - ripple at f_spin, 2 f_spin (uV)
     - 45.0, 12.7
     - 11.4, 16.1
     - 12.5, 14.7
     - 68.8, 25.1
   * - +2.1 mV
     - convergence (cycles)
     - 11
     - 8
     - 8
     - 9

The offset budget and the idle current come from scratch decks of the comparator alone (see the
runs of "Comparator: the offset of each decision left the loops a dead band"), and the 20
samples from ``signoff sim signoff/tarn_spin.toml offset --corner ff_hot --samples 20``.
