*ng_script
* =============================================================================
* injection_residual.ctl    Worst clamp or HOLD injection step in LSB
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
*
* Reads starts and gain_conversion, the index of the gain's conversion.
.control

* coverage
* A let that fails keeps its preset, so a missing input fails the check.
let last    = -1
let last    = floor((vecmax(starts) + 99n)/tstep + 0.5)
let points  = 0
let points  = length(v(col) + v(xdut.cmpp) + v(xdut.cmpn))
let covered = 0
let covered = (last ge 0) and (points gt last)
+             and (abs(time[last] - last*tstep) lt tstep/4)
+             and (gain_conversion ge 0)
+             and (gain_conversion lt length(starts))
if covered eq 0
  echo "no column and comparator vectors on the grid of tstep to the last step"
  quit 1
end

* clamp and HOLD steps
* The clamp step is the differential left on CMPP-CMPN once the clamp has
* opened and before PIXRST moves the column. The HOLD step is the change
* between just before HOLD opens and just before the first DAC update.
let diff  = v(xdut.cmpp) - v(xdut.cmpn)
let gain  = 0
let steps = vector(2*length(starts))*0
let k = 0
while k lt length(starts)
  let t0 = starts[k]
  let vsig  = v(col)[floor((t0 + 19.5n)/tstep + 0.5)]
  let vrst  = v(col)[floor((t0 + 89.5n)/tstep + 0.5)]
  let dv    = vrst - vsig
  let clamped  = diff[floor((t0 + 29n)/tstep + 0.5)]
  let released = diff[floor((t0 + 38n)/tstep + 0.5)]
  let held     = diff[floor((t0 + 89.5n)/tstep + 0.5)]
  let frozen   = diff[floor((t0 + 99n)/tstep + 0.5)]
  let steps[2*k]   = released - clamped
  let steps[2*k+1] = frozen - held
  if k eq gain_conversion
    let gain = (held - released) / dv
  end
  let dvmv     = dv*1000
  let clampmv  = (released - clamped)*1000
  let holdmv   = (frozen - held)*1000
  echo "input $&dvmv mV clamp step $&clampmv mV hold step $&holdmv mV"
  let k = k + 1
end

* residual in LSB
echo "comparator node gain $&gain per input volt"
if gain le 0
  echo "comparator node gain not positive"
  quit 1
end
let lsb   = 2m*gain
let worst = maximum(abs(steps)) / lsb
echo "residual_lsb = $&worst"
.endc
