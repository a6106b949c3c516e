tarn-spin skew testbench: the track testbench over 24 cycles, with one group of logic outputs delayed by 100 ps

* make skew writes build/variants/tarn_spin.spice, the top level with the delayed group, before the run.
.param o1=-0.6m o2=0.9m o3=-0.8m o4=0.5m
.param field_level=10m
Vfield field 0 {field_level}
.include build/variants/tarn_spin.spice
.include benches/circuit.spice
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tarn_spin_logic"] delay=0.3n

.control
set num_threads=1
save v(outp) v(outn) v(xdut.track0) v(vdd) v(field) i(v.xsources.vsupply)
+ i(v.xplate.vca) i(v.xplate.vcb) i(v.xplate.vcc) i(v.xplate.vcd)
tran 2n 97.2u 0 10n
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
