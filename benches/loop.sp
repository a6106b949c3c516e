tarn-spin loop testbench: power-up with zero field and unequal plate offsets, 48 spinning cycles

.param o1=1.0m o2=-0.5m o3=0.3m o4=-0.8m
.include benches/loop_circuit.spice

.end
