tarn-spin split testbench: the loop testbench with V_os1 of 1 mV and V_os2 of zero

* Loop 2 reverses at once here, which collapsed a step shared by loops 1 and 2.
* Phases 3 and 4 carry 1 uV rather than zero. With exactly zero the nominal circuit is
* symmetric, the comparator sits on its metastable point for s2 and s3, and ngspice needed
* twelve Newton iterations a time point, so the run did not finish in 30 minutes.
.param o1=1.0m o2=-1.0m o3=1u o4=-1u
.include benches/loop_circuit.spice

.end
