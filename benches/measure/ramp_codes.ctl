*ng_script
* =============================================================================
* ramp_codes.ctl            Missing codes, reversals and step spread of a ramp
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
*
* Reads starts, code_read, step_mv and the codes lowest_code to highest_code.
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
+             and (vdd_level gt 0) and (step_mv gt 0)
+             and (lowest_code ge 0) and (highest_code le 31)
if covered eq 0
  echo "no column and code vectors on the grid of tstep up to the last code"
  quit 1
end

* codes and column steps
let half      = vdd_level / 2
let seen      = vector(32)*0
let previous  = -1
let lastdv    = -1
let spread    = 0
let reversals = 0
let k = 0
while k lt length(starts)
  let t0    = starts[k]
  let vsig  = v(col)[floor((t0 + 19.5n)/tstep + 0.5)]
  let vrst  = v(col)[floor((t0 + 89.5n)/tstep + 0.5)]
  let dvmv  = (vrst - vsig)*1000
  let index = floor((t0 + code_read)/tstep + 0.5)
  let code = 16*(v(code4)[index] gt half) + 8*(v(code3)[index] gt half)
  let code = code + 4*(v(code2)[index] gt half) + 2*(v(code1)[index] gt half)
  let code = code + (v(code0)[index] gt half)
  if (v(valid)[index] gt half) eq 0
    let code = -1
  end
  if code ge 0
    let seen[code] = 1
  end
  if code lt previous
    let reversals = reversals + 1
  end
  let previous = code
  if k gt 0
    let deviation = abs(dvmv - lastdv - step_mv)/step_mv*100
    if deviation gt spread
      let spread = deviation
    end
  end
  let lastdv = dvmv
  echo "conversion $&k input $&dvmv mV code $&code"
  let k = k + 1
end

* missing codes
let missing = 0
let c = lowest_code
while c le highest_code
  if seen[c] = 0
    let missing = missing + 1
  end
  let c = c + 1
end
echo "missing_codes = $&missing"
echo "reversals = $&reversals"
echo "step_spread_pct = $&spread"
.endc
