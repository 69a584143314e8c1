*ng_script
* =============================================================================
* input_noise.ctl           Input-referred noise of both samples and comparator
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
*
* Reads the .noise plots hold_plot, clamp_plot and comparator_plot, twindow,
* the time between the two samples, column_gain, latched and tripped.
.control

* coverage
* A let that fails keeps its preset, so a missing input fails the check.
if ($?hold_plot eq 0) or ($?clamp_plot eq 0) or ($?comparator_plot eq 0)
  echo "no HOLD, clamp or comparator noise plot named"
  quit 1
end
let hold_points       = 0
let hold_points       = length({$hold_plot}.onoise_spectrum)
let clamp_points      = 0
let clamp_points      = length({$clamp_plot}.onoise_spectrum)
let comparator_points = 0
let comparator_points = length({$comparator_plot}.inoise_spectrum)
let covered = 0
let covered = (hold_points ge 2)
+             and (hold_points eq length({$hold_plot}.frequency))
+             and (clamp_points ge 2)
+             and (clamp_points eq length({$clamp_plot}.frequency))
+             and (comparator_points ge 1) and (twindow gt 0)
+             and (column_gain gt 0) and (tripped gt latched)
if covered eq 0
  echo "no noise spectra, sample interval, column gain or comparator edges"
  quit 1
end

* sampled terms
* Each sampled term is the output noise weighted by 1 - cos(2 pi f T), the
* share of each of two samples T apart that double sampling keeps.
let sampled_uv = vector(2)*0
let m = 0
foreach spectrum_plot $hold_plot $clamp_plot
  let f = {$spectrum_plot}.frequency
  let s = {$spectrum_plot}.onoise_spectrum*{$spectrum_plot}.onoise_spectrum
  let s = s*(1 - cos(2*pi*f*twindow))
  let total = 0
  let k = 1
  while k lt length(f)
    let total = total + 0.5*(s[k] + s[k-1])*(f[k] - f[k-1])
    let k = k + 1
  end
  if total le 0
    echo "no noise in plot $spectrum_plot"
    quit 1
  end
  let sampled_uv[m] = 1e6*sqrt(total)/column_gain
  let m = m + 1
end
let holduv  = sampled_uv[0]
let clampuv = sampled_uv[1]

* comparator
* White input noise of density D integrated over a time t has an rms of
* D/sqrt(2 t).
let density = mean({$comparator_plot}.inoise_spectrum)
if density le 0
  echo "no comparator noise"
  quit 1
end
let tint    = tripped - latched
let compuv  = 1e6*density/sqrt(2*tint)/column_gain
let tintns  = tint*1e9

* sum of the terms
let noise_uv = sqrt(holduv^2 + clampuv^2 + compuv^2)
echo "estimate from .noise, input-referred uV rms"
echo "HOLD sample $&holduv, clamp sample $&clampuv, comparator $&compuv over $&tintns ns"
echo "noise_uv = $&noise_uv"
.endc
