*ng_script
* =============================================================================
* phase_margin.ctl          Phase margin from voltage and current injections
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
*
* Reads the return ratios tv and ti, sets start_db, unity_hz and margin_deg.
.control

* loop gain
* Tian's combination T = (Tv*Ti - 1)/(Tv + Ti + 2) of the two injections.
* A let that fails keeps its preset, so a missing input fails the check.
let points  = 0
let points  = length(tv*ti)
let covered = 0
let covered = (points ge 2) and (points eq length(frequency))
if covered eq 0
  echo "no return ratios over the sweep"
  quit 1
end
let loop_gain  = (tv*ti - 1)/(tv + ti + 2)
let loop_db    = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let start_db   = loop_db[0]
if start_db le 0
  echo "loop gain below unity at the sweep start"
  quit 1
end
if abs(loop_phase[0]) gt 90
  echo "loop gain out of phase at the sweep start, so the feedback is positive"
  quit 1
end

* first unity crossing
* The margin is taken at the first unity crossing, since feedthrough lifts
* the return ratio again above a few GHz. Both measures start from values
* that they cannot return, because a failed meas keeps its old value.
let unity_hz       = 0
let crossing_phase = 1e9
meas ac unity_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase when loop_db=0 fall=1
if (unity_hz le 0) or (crossing_phase ge 1e9)
  echo "loop gain does not cross unity"
  quit 1
end
let margin_deg = 180 + crossing_phase
.endc
