*ng_script
* =============================================================================
* common_mode_settling.ctl  Output common-mode settling of both preset cores
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
.control

* coverage
* A let that fails keeps its preset, so a missing input fails the check.
let samples = 0
let samples = floor((stop_time - power_time - 5n)/10n)
let last    = -1
let last    = floor((power_time + 5n + (samples - 1)*10n)/tstep + 0.5)
let points  = 0
let points  = length(v(xcdsh.out_p) + v(xcdsh.out_n) + v(xcdsl.out_p)
+                    + v(xcdsl.out_n))
let covered = 0
let covered = (samples ge 8) and (last ge 0) and (points gt last)
+             and (abs(time[last] - last*tstep) lt tstep/4)
+             and (vdd_level gt 0)
if covered eq 0
  echo "no output vectors on the grid of tstep up to the last sample"
  quit 1
end

* presets
let cm_high = (v(xcdsh.out_p) + v(xcdsh.out_n))/2
let cm_low  = (v(xcdsl.out_p) + v(xcdsl.out_n))/2
let start_high = cm_high[0]
let start_low  = cm_low[0]
if (start_high lt 0.9*vdd_level) or (start_low gt 0.1*vdd_level)
  echo "presets did not take, common modes $&start_high V and $&start_low V"
  quit 1
end

* samples
* The common mode is sampled 5 ns into every 10 ns slot of the clock, clear
* of the sub-ns kicks at the switch edges. The final level is the mean of
* the samples in the last CMFB period.
let times = vector(samples)
let high  = vector(samples)
let low   = vector(samples)
let k = 0
while k lt samples
  let times[k] = power_time + 5n + k*10n
  let index = floor(times[k]/tstep + 0.5)
  let high[k] = cm_high[index]
  let low[k]  = cm_low[index]
  let k = k + 1
end
let final_high = mean(high[samples-4,samples-1])
let final_low  = mean(low[samples-4,samples-1])

* settling times
* Each core settles at the first sample after the last one that lies 5 mV
* or more from its final level. A last sample that far off gives the slot
* after the run.
let settled_high = times[0]
let settled_low  = times[0]
let k = 0
while k lt samples
  let next = times[samples-1] + 10n
  if k lt samples - 1
    let next = times[k+1]
  end
  if abs(high[k] - final_high) ge 5m
    let settled_high = next
  end
  if abs(low[k] - final_low) ge 5m
    let settled_low = next
  end
  let k = k + 1
end
let settle_high = (settled_high - power_time)*1e9
let settle_low  = (settled_low - power_time)*1e9
let fh = final_high*1000
let fl = final_low*1000
echo "preset high settles at $&settle_high ns to $&fh mV"
echo "preset low settles at $&settle_low ns to $&fl mV"
if settle_high gt settle_low
  let settle_ns = settle_high
else
  let settle_ns = settle_low
end
echo "settle_ns = $&settle_ns"
.endc
