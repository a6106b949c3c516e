tarn-spin phase-edge testbench: clocks 0 and 1 of each phase with a 10 mT field, five cycles

.include ip/tarn_spin.spice
.include benches/hall_plate.spice
.include benches/sources.spice
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tarn_spin_logic"] delay=0.3n

Vfield field 0 10m
Xplate a b c d field 0 hall_plate o1=-0.6m o2=0.9m o3=-0.8m o4=0.5m
Xsources vdd 0 iref vdacl vdach clk rst_n bench_sources

Xdut vdd 0 iref vdacl vdach clk rst_n a b c d outp outn tarn_spin

* next stage
Cloadp outp 0 2p
Cloadn outn 0 2p

.options klu

.control
set num_threads=1
save v(vdd) v(xdut.track0) v(xdut.otap) v(xdut.otan) v(xdut.vgp) v(xdut.vgn)
tran 0.5n 25u 0 10n
let vdd = v(vdd)
let track0 = v(xdut.track0)
let otap = v(xdut.otap)
let otan = v(xdut.otan)
let vgp = v(xdut.vgp)
let vgn = v(xdut.vgn)
linearize vdd track0 otap otan vgp vgn
set wr_singlescale
set wr_vecnames
wrdata edge.txt vdd track0 otap otan vgp vgn
.endc

.end
