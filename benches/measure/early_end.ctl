*ng_script
* =============================================================================
* early_end.ctl             Refusal of a transient that ended early
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
*
* Reads run_end, the latest time that the bench's measurements use.
.control

* A let that fails keeps its preset, so a missing input fails as an early end.
let tend   = -1
let tend   = time[length(time) - 1]
let margin = -1
let margin = tend - run_end
if margin lt 0
  echo "transient ended early at $&tend s"
  quit 1
end
.endc
