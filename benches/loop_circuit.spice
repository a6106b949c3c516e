* loop_circuit: the loop testbench around its plate offsets o1 to o4

.include ip/tarn_spin.spice
.include benches/hall_plate.spice
.include benches/sources.spice
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tarn_spin_logic"] delay=0.3n

Vfield field 0 0
Xplate a b c d field hall_plate o1={o1} o2={o2} o3={o3} o4={o4}
Xsources vdd 0 iref vdacl vdach clk rst_n bench_sources

Xdut vdd 0 iref vdacl vdach clk rst_n a b c d outp outn tarn_spin

* next stage
Cloadp outp 0 2p
Cloadn outn 0 2p

.options klu

.control
set num_threads=1
save v(outp) v(outn) v(xdut.track0) v(vdd)
tran 2n 193.2u 0 10n
let vout = v(outp) - v(outn)
let track0 = v(xdut.track0)
let vdd = v(vdd)
linearize vout track0 vdd
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout track0 vdd
.endc
