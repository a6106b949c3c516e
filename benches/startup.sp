tarn-spin startup testbench: supply ramp of 10 us, reset released, zero field

.include ip/tarn_spin.spice
.include benches/hall_plate.spice
.include benches/sources.spice
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tarn_spin_logic"] delay=0.3n

Vfield field 0 0
Xplate a b c d field 0 hall_plate
Xsources vdd 0 iref vdacl vdach clk rst_n bench_sources tramp=10u trelease=10.97u

Xdut vdd 0 iref vdacl vdach clk rst_n a b c d outp outn tarn_spin

* next stage
Cloadp outp 0 2p
Cloadn outn 0 2p

.options klu

.control
set num_threads=1
save v(vdd) v(xdut.track0) v(xdut.otap) v(xdut.otan) v(xdut.vgp) v(xdut.vgn)
+ i(v.xplate.vca) i(v.xplate.vcb) i(v.xplate.vcc) i(v.xplate.vcd)
tran 2n 28u 0 10n
let vdd = v(vdd)
let track0 = v(xdut.track0)
let otap = v(xdut.otap)
let otan = v(xdut.otan)
let vgp = v(xdut.vgp)
let vgn = v(xdut.vgn)
let iplate = (abs(i(v.xplate.vca)) + abs(i(v.xplate.vcb)) + abs(i(v.xplate.vcc)) + abs(i(v.xplate.vcd)))/2
linearize vdd track0 iplate otap otan vgp vgn
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdd track0 iplate otap otan vgp vgn
.endc

.end
