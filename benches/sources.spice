* bench_sources: supply, reference current, DAC levels, clock and reset of the testbenches

.subckt bench_sources vdd vss iref vdacl vdach clk rst_n tramp=1u trelease=3.97u

* supply ramp through the package and board
Vsupply supply vss pwl(0 0 {tramp} {vdd})
Rsupply supply vdd 0.5
Cbypass vdd vss 1n

* 10 uA reference sink with a mirror's output resistance, up with the supply
Iref iref vss pwl(0 0 {tramp} 10u)
Rref iref vss 100meg

* DAC levels through their buffers' output resistance
Vdacl dacl vss 0.300
Rdacl dacl vdacl 50
Vdach dach vss 0.325
Rdach dach vdach 50

* 16 MHz clock with 2 ns edges from a 50 ohm driver
* The edges are a sine limited by tanh (10 to 90 % in 2 ns), which sets no breakpoints. A pulse's
* four corners a period restarted the time step each time, and the corner at the end of the
* rising edge fell among the logic's output edges, so about a fifth of all Newton iterations
* went into quiet clocks. Vpace puts a breakpoint 50 ps after each threshold crossing, so the
* logic still sees every edge at an exact time. The pin's few fF are left out: with 50 ohm they
* made a 2.5 ps node that cut every time step.
Bclock clock vss V = {vdd/2}*(1 + tanh(11*sin(2*3.14159265358979*16e6*(time - 1n))))
Rclock clock clk 50
Vpace pace vss pwl(0 0 1.05n 0 32.3n 1 63.55n 0) r=1.05n
Rpace pace vss 1k

* power-on reset, released between two rising clock edges
Vreset reset vss pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
Rreset reset rst_n 1k
Creset rst_n vss 50f

.ends bench_sources
