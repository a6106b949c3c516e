* circuit: the top level with its plate, bench sources, input noise and pin load
* The deck includes the top level and the logic's model, sets the plate offsets o1 to o4 and
* drives the node field (tesla).

.include benches/hall_plate.spice
.include benches/sources.spice

* input-referred noise
* Density from the held testbench's .noise at 10 kHz at its worst corner (ss_hot, 19.0 nV/rtHz).
* The file holds unit Gaussian values every 40 ns (benches/noise.py, fixed seed), linear between
* them, white to 8 MHz (-3 dB), far above the amplifier's 1.1 to 1.5 MHz. filesource sets no
* breakpoints, where a PWL source added a fifth to the time points, and trrandom's instant steps
* stalled the time step during the supply ramp. A node that only a source and the plate's
* expressions touched slowed the transient tenfold, so each one carries a resistor.
.param noise_density=19n noise_step=40n
Aunit_noise %v([unit_noise]) noise_file
.model noise_file filesource (file="$ROOT/build/noise/noise.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Runit_noise unit_noise 0 1k
Bnoise noise 0 V = {noise_density/sqrt(2*noise_step)}*v(unit_noise)
Rnoise noise 0 1k

Xplate a b c d field noise hall_plate o1={o1} o2={o2} o3={o3} o4={o4}
Xsources vdd 0 iref vdacl vdach clk rst_n bench_sources
Xdut vdd 0 iref vdacl vdach clk rst_n a b c d outp outn tarn_spin

* next stage
Cloadp outp 0 2p
Cloadn outn 0 2p

.options klu
