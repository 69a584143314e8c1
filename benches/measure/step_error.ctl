*ng_script
* =============================================================================
* step_error.ctl            Worst code error of the tester's steps
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
*
* Reads starts, code_read and codes_per_step, the code change a test step.
.control

* coverage
* A let that fails keeps its preset, so a missing input fails the check.
let last    = -1
let last    = floor((vecmax(starts) + code_read)/tstep + 0.5)
let points  = 0
let points  = length(v(code4) + v(code3) + v(code2) + v(code1) + v(code0)
+                    + v(valid))
let covered = 0
let covered = (last ge 0) and (points gt last)
+             and (abs(time[last] - last*tstep) lt tstep/4)
+             and (vdd_level gt 0) and (codes_per_step gt 0)
if covered eq 0
  echo "no code vectors on the grid of tstep up to the last code"
  quit 1
end

* steps against the first
let half      = vdd_level / 2
let worst     = 0
let reference = 0
let j = 0
while j lt length(starts)
  let index = floor((starts[j] + code_read)/tstep + 0.5)
  let code = 16*(v(code4)[index] gt half) + 8*(v(code3)[index] gt half)
  let code = code + 4*(v(code2)[index] gt half) + 2*(v(code1)[index] gt half)
  let code = code + (v(code0)[index] gt half)
  let isvalid = v(valid)[index] gt half
  if j eq 0
    let reference = code
  end
  let expected = reference + codes_per_step*j
  let error = abs(code - expected)
  if isvalid eq 0
    let error = 99
  end
  if error gt worst
    let worst = error
  end
  echo "test step $&j code $&code expected $&expected"
  let j = j + 1
end
echo "step_error = $&worst"
.endc
