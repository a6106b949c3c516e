tarn-spin loop testbench: power-up with zero field and unequal plate offsets, 32 spinning cycles

.param o1=1.0m o2=-0.5m o3=0.3m o4=-0.8m
Vfield field 0 0
.include ip/tarn_spin.spice
.include benches/circuit.spice
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tarn_spin_logic"] delay=0.3n

.control
set num_threads=1
save v(outp) v(outn) v(xdut.track0) v(vdd)
tran 2n 129.2u 0 10n
let vout = v(outp) - v(outn)
let track0 = v(xdut.track0)
let vdd = v(vdd)
linearize vout track0 vdd
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout track0 vdd
.endc

.end
