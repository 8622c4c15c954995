operating point of the core stimulus and the integrator copies, from which scripts/nodesets.py writes the AC benches' starting guess
.include $ROOT/benches/core_stimulus.inc
.include $ROOT/benches/integrator_copies.inc
.include $ROOT/benches/op_check.inc

* Only the stimulus's own .nodeset hints on the bias lines steer this operating
* point; op_check.inc compares it with a transient from zero state.
.control
set num_threads=1
op
print all > nodes.txt
.endc
.end
