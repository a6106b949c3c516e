tarn-spin loop testbench: power-up with zero field and unequal plate offsets, until the loops have settled

.param o1=1.0m o2=-0.5m o3=0.3m o4=-0.8m
Vfield field 0 0
.include ip/tarn_spin.spice
.include benches/circuit.spice
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tarn_spin_logic"] delay=0.3n

.control
set settle_file = loop.txt
set settle_vectors = ( vout track0 vdd )
.endc
.include benches/settle.spice
.include benches/record.spice

.end
