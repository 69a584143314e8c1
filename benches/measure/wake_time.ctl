*ng_script
* =============================================================================
* wake_time.ctl             First good conversion after PWR_ON over all wakes
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
*
* Reads code_read and wakeat, offsets, firsts and steadys, an entry a wake.
.control

* coverage
* A let that fails keeps its preset, so a missing input fails the check.
let last    = -1
let last    = floor((vecmax(steadys) + code_read)/tstep + 0.5)
let points  = 0
let points  = length(v(col) + v(code4) + v(code3) + v(code2) + v(code1)
+                    + v(code0) + v(valid))
let covered = 0
let covered = (last ge 0) and (points gt last)
+             and (abs(time[last] - last*tstep) lt tstep/4)
+             and (vdd_level gt 0) and (period gt 0)
+             and (length(wakeat) eq length(steadys))
+             and (length(offsets) eq length(steadys))
+             and (length(firsts) eq length(steadys))
if covered eq 0
  echo "no column and code vectors on the grid of tstep up to the last code"
  quit 1
end

* latest wrong conversion
* The steady code of each wake is that of its conversion at steadys. Every
* conversion from the first to the steady one is judged against it.
let half       = vdd_level / 2
let latest_bad = -1
let margin     = 32
let r = 0
while r lt length(steadys)
  let steady_start = steadys[r]
  let index = floor((steady_start + code_read)/tstep + 0.5)
  let steady = 16*(v(code4)[index] gt half) + 8*(v(code3)[index] gt half)
  let steady = steady + 4*(v(code2)[index] gt half) + 2*(v(code1)[index] gt half)
  let steady = steady + (v(code0)[index] gt half)
  let offsetns = offsets[r]*1e9
  echo "clock offset $&offsetns ns steady code $&steady"

  let start = firsts[r]
  while start lt steady_start + period/2
    let index = floor((start + code_read)/tstep + 0.5)
    let code = 16*(v(code4)[index] gt half) + 8*(v(code3)[index] gt half)
    let code = code + 4*(v(code2)[index] gt half) + 2*(v(code1)[index] gt half)
    let code = code + (v(code0)[index] gt half)
    let isvalid = v(valid)[index] gt half
    let vsig = v(col)[floor((start + 19.5n)/tstep + 0.5)]
    let vrst = v(col)[floor((start + 89.5n)/tstep + 0.5)]
    let dvmv = (vrst - vsig)*1000

    * distance from the nearest transition, 2 mV to 62 mV
    let position   = dvmv/2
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

    let startns = (start - wakeat[r])*1e9
    echo "  conversion at $&startns ns code $&code valid $&isvalid input $&dvmv mV margin $&distance LSB"
    if (code ne steady) or (isvalid eq 0)
      if start - wakeat[r] gt latest_bad
        let latest_bad = start - wakeat[r]
      end
    end
    let start = start + period
  end
  let r = r + 1
end

* wake time
* wake_ns is the start, after PWR_ON, of the first conversion over all wakes
* that follows the latest wrong one.
let wake = 1
let r = 0
while r lt length(steadys)
  let start = firsts[r] - wakeat[r]
  while start le latest_bad
    let start = start + period
  end
  if start lt wake
    let wake = start
  end
  let r = r + 1
end
let wakens = wake*1e9
echo "wake_ns = $&wakens"
echo "input_margin_lsb = $&margin"
.endc
