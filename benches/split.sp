tarn-spin split testbench: the loop testbench with V_os1 of 1 mV and V_os2 of zero

* Loop 2 reverses at once here, which collapsed a step shared by loops 1 and 2.
.param o1=1.0m o2=-1.0m o3=0 o4=0
.include benches/loop_circuit.spice

.end
