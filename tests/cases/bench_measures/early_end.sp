* =============================================================================
* early_end.sp              Transient of 1 us for early_end
* =============================================================================

* The run ends at 1 us, so the check passes up to run_end = 1 us. The
* operating point after it shows that the circuit is still loaded.
VSUPPLY supply 0  1.2
RLOAD   supply 0  1k

.tran 1n 1u

.control
set num_threads=1
run
let run_end = 0.9u
source $ROOT/benches/measure/early_end.ctl
op
let after_check = v(supply)
echo "after_check = $&after_check"
.endc

.end
