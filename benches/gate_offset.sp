tarn-spin gate-offset testbench: the loop testbench with the comparator's offset as a source at a preamp gate

* A negative and a positive offset each get a set of plate offsets summing to zero. Noise is
* left out, because it would dither the decisions through the band that the offset leaves.
* No plate offset is exactly zero. With o3 = 0 the transient needed about twelve Newton
* iterations a time point instead of three and ran four times as long.
.param gate_offset=-2.1m
.param o1={gate_offset < 0 ? 0.85m : -0.60m}
.param o2={gate_offset < 0 ? -0.70m : 1.00m}
.param o3={gate_offset < 0 ? 0.05m : 0.08m}
.param o4={gate_offset < 0 ? -0.20m : -0.48m}
Vfield field 0 0
.include build/benches/tarn_spin_gate_offset.spice
.include benches/circuit.spice
.param noise_density=0
.model tarn_spin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tarn_spin_logic"] delay=0.3n

.control
set settle_file = loop.txt
set settle_vectors = ( vout track0 vdd )
.endc
.include benches/settle.spice
.include benches/record.spice

.end
