tarn-spin release-phase testbench: the loop testbench with a logic build that releases the amplifier in another phase

* make release-phases puts each build at build/variants/tarn_spin_logic before the run.
.param o1=1.0m o2=-0.5m o3=0.3m o4=-0.8m
Vfield field 0 0
.include ip/tarn_spin.spice
.include benches/circuit.spice
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/variants/tarn_spin_logic"] delay=0.3n

.control
set num_threads=1
save v(outp) v(outn) v(xdut.track0) v(vdd) v(xdut.sign) v(xdut.mag0) v(xdut.mag1) v(xdut.mag2)
+ v(xdut.mag3) v(xdut.mag4) v(xdut.mag5) v(xdut.mag6)
tran 2n 129.2u 0 10n
let vout = v(outp) - v(outn)
let track0 = v(xdut.track0)
let vdd = v(vdd)
let sign = v(xdut.sign)
let mag0 = v(xdut.mag0)
let mag1 = v(xdut.mag1)
let mag2 = v(xdut.mag2)
let mag3 = v(xdut.mag3)
let mag4 = v(xdut.mag4)
let mag5 = v(xdut.mag5)
let mag6 = v(xdut.mag6)
linearize vout track0 vdd sign mag0 mag1 mag2 mag3 mag4 mag5 mag6
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout track0 vdd
wrdata codes.txt track0 vdd sign mag0 mag1 mag2 mag3 mag4 mag5 mag6
.endc

.end
