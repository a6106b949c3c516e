tarn-spin track testbench: power-up with a 10 mT field already on, until the loops have settled

.param o1=-0.6m o2=0.9m o3=-0.8m o4=0.5m
.param field_level=10m
Vfield field 0 {field_level}
.include ip/tarn_spin.spice
.include benches/circuit.spice
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tarn_spin_logic"] delay=0.3n

.control
save v(field) i(v.xsources.vsupply) i(v.xplate.vca) i(v.xplate.vcb) i(v.xplate.vcc) i(v.xplate.vcd)
set settle_file = track.txt
set settle_vectors = ( vout track0 vdd field isupply iplate )
.endc
.include benches/settle.spice
.control
let field = v(field)
let isupply = -i(v.xsources.vsupply)
let iplate = (abs(i(v.xplate.vca)) + abs(i(v.xplate.vcb)) + abs(i(v.xplate.vcc)) + abs(i(v.xplate.vcd)))/2
.endc
.include benches/record.spice

.end
