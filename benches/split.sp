tarn-spin split testbench: the loop testbench with V_os1 of 1 mV and V_os2 of zero

* Loop 2 reverses at once here, which collapsed a step shared by loops 1 and 2.
* Phases 3 and 4 carry 1 uV rather than zero. With exactly zero the nominal circuit is
* symmetric, the comparator sits on its metastable point for s2 and s3, and ngspice needed
* twelve Newton iterations a time point.
.param o1=1.0m o2=-1.0m o3=1u o4=-1u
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
