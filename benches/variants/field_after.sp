tarn-spin moving-field testbench: a 40 mT sine switched on after the loops have settled, 48 spinning cycles

* The field starts at the beginning of cycle 24 (92 us), crossing zero with its largest slope.
* make field-after sets field_frequency to the worst frequency of the model's sweep.
.param o1=1.0m o2=-0.5m o3=0.3m o4=-0.8m
.param field_peak=40m field_frequency=20k field_delay=92u
Vfield field 0 sin(0 {field_peak} {field_frequency} {field_delay} 0 0)
.include ip/tarn_spin.spice
.include benches/circuit.spice
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tarn_spin_logic"] delay=0.3n

.control
set num_threads=1
save v(outp) v(outn) v(xdut.track0) v(vdd) v(field)
+ i(v.xplate.vca) i(v.xplate.vcb) i(v.xplate.vcc) i(v.xplate.vcd)
tran 2n 193.2u 0 10n
let vout = v(outp) - v(outn)
let track0 = v(xdut.track0)
let vdd = v(vdd)
let iplate = (abs(i(v.xplate.vca)) + abs(i(v.xplate.vcb)) + abs(i(v.xplate.vcc)) + abs(i(v.xplate.vcd)))/2
let hall = 100*v(field)*iplate
linearize vout track0 vdd hall
set wr_singlescale
set wr_vecnames
wrdata field.txt vout track0 vdd hall
.endc

.end
