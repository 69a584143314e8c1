*ng_script
* =============================================================================
* code_error.ctl            Code error and input margin from the column
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
*
* Reads starts and code_read, the delay from a start to the read of its code.
.control

* coverage
* A let that fails keeps its preset, so a missing input fails the check.
let last    = -1
let last    = floor((vecmax(starts) + code_read)/tstep + 0.5)
let points  = 0
let points  = length(v(col) + v(code4) + v(code3) + v(code2) + v(code1)
+                    + v(code0) + v(valid))
let covered = 0
let covered = (last ge 0) and (points gt last)
+             and (abs(time[last] - last*tstep) lt tstep/4)
+             and (vdd_level gt 0)
if covered eq 0
  echo "no column and code vectors on the grid of tstep up to the last code"
  quit 1
end

* conversions against their ideal codes
* The margin is the input's distance from the nearest transition, 2 mV to
* 62 mV, in LSB. A mid-code input has 0.5, and an input beyond either clip
* counts from the last transition before it.
let half   = vdd_level / 2
let worst  = 0
let margin = 32
let k = 0
while k lt length(starts)
  let t0    = starts[k]
  let vsig  = v(col)[floor((t0 + 19.5n)/tstep + 0.5)]
  let vrst  = v(col)[floor((t0 + 89.5n)/tstep + 0.5)]
  let dv    = vrst - vsig
  let ideal = floor(dv/2m)
  if ideal lt 0
    let ideal = 0
  end
  if ideal gt 31
    let ideal = 31
  end
  let index = floor((t0 + code_read)/tstep + 0.5)
  let code = 16*(v(code4)[index] gt half) + 8*(v(code3)[index] gt half)
  let code = code + 4*(v(code2)[index] gt half) + 2*(v(code1)[index] gt half)
  let code = code + (v(code0)[index] gt half)
  let isvalid = v(valid)[index] gt half
  if isvalid = 0
    let code = -99
  end
  let error = abs(code - ideal)
  if error gt worst
    let worst = error
  end
  let position   = dv/2m
  let transition = floor(position + 0.5)
  if transition lt 1
    let transition = 1
  end
  if transition gt 31
    let transition = 31
  end
  let distance = abs(position - transition)
  if distance lt margin
    let margin = distance
  end
  let dvmv = dv*1000
  echo "conversion $&k input $&dvmv mV code $&code expected $&ideal margin $&distance LSB"
  let k = k + 1
end
echo "code_error = $&worst"
echo "input_margin_lsb = $&margin"
.endc
