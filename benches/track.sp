tarn-spin track testbench: power-up with a 10 mT field already on, 32 spinning cycles

.include ip/tarn_spin.spice
.include benches/hall_plate.spice
.include benches/sources.spice
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tarn_spin_logic"] delay=0.3n

.param o1=-0.6m o2=0.9m o3=-0.8m o4=0.5m

Vfield field 0 10m
Xplate a b c d field hall_plate o1={o1} o2={o2} o3={o3} o4={o4}
Xsources vdd 0 iref vdacl vdach clk rst_n bench_sources

Xdut vdd 0 iref vdacl vdach clk rst_n a b c d outp outn tarn_spin

* next stage
Cloadp outp 0 2p
Cloadn outn 0 2p

.options klu

.control
set num_threads=1
save v(outp) v(outn) v(xdut.track0) v(vdd) v(field) i(v.xsources.vsupply)
+ i(v.xplate.vca) i(v.xplate.vcb) i(v.xplate.vcc) i(v.xplate.vcd)
tran 2n 129.2u 0 10n
let vout = v(outp) - v(outn)
let track0 = v(xdut.track0)
let vdd = v(vdd)
let field = v(field)
let isupply = -i(v.xsources.vsupply)
let iplate = (abs(i(v.xplate.vca)) + abs(i(v.xplate.vcb)) + abs(i(v.xplate.vcc)) + abs(i(v.xplate.vcd)))/2
linearize vout track0 vdd field isupply iplate
set wr_singlescale
set wr_vecnames
wrdata track.txt vout track0 vdd field isupply iplate
.endc

.end
