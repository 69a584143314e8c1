* =============================================================================
* ramp.sp                   Ramp of hits across the middle codes
* =============================================================================

.include benches/parts/torcol_testbench.spice
.include benches/parts/torcol_clocking.spice
.include benches/parts/torcol_sequencer_cosim.spice
.include benches/parts/torcol_hits.spice

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* One pulse per conversion between the previous HOLD and this AZ. Its
* current comes from the calibrated polynomial of the intended column step,
* which rises by 1 mV per conversion from 16.5 mV, so the 32 conversions
* cover codes 8 to 23 twice each. The codes are judged against the column's
* measured step, and the spacing of the measured steps is a figure of its own.
* Four lead-in conversions at the first level come first, because the column
* steps of the first conversions after power-up wandered by up to 0.17 mV
* while the bias settled.
.param dvfirst = 16.5
.param dvstep  = 1
.param steps   = 32
.param lead    = 4

VWINDOW  window 0 pulse(0 1 {tconv0-35n} 0.5n 0.5n 4n 200n)
BLEVEL   level  0 v = {dvfirst} + {dvstep}*max(floor((time - {tconv0} + 40n)/200n) - {lead}, 0)
BHIT     photodiode 0 i = 1u * v(window) * ({hit0} + {hit1}*v(level)
+        + {hit2}*v(level)*v(level) + {hit3}*v(level)*v(level)*v(level))

VTEST  test  0 0
VSTEP  vstep 0 0

.csparam conversions = {steps}
.csparam rampstart   = {tconv0+lead*200n}

.tran 0.1n {tconv0+(lead+steps)*200n+120n} 0 0.2n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

.control
set num_threads=1
save v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep  = 0.1n
let period = 200n

run
let tend = time[length(time) - 1]
if tend < rampstart + conversions*200n + 100n
  echo "transient ended early at $&tend s"
  quit 1
end
linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let half     = vdd_level / 2
let seen     = vector(32)*0
let previous = -1
let lastdv = -1
let spread = 0
let reversals = 0
let k = 0
while k lt conversions
  let t0    = rampstart + k*period
  let vsig  = v(col)[floor((t0 + 19.5n)/tstep + 0.5)]
  let vrst  = v(col)[floor((t0 + 89.5n)/tstep + 0.5)]
  let dvmv  = (vrst - vsig)*1000
  let index = floor((t0 + period + 100n)/tstep + 0.5)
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
    let deviation = abs(dvmv - lastdv - 1)*100
    if deviation gt spread
      let spread = deviation
    end
  end
  let lastdv = dvmv
  echo "conversion $&k input $&dvmv mV code $&code"
  let k = k + 1
end
let missing = 0
let c = 8
while c le 23
  if seen[c] = 0
    let missing = missing + 1
  end
  let c = c + 1
end
echo "missing_codes = $&missing"
echo "reversals = $&reversals"
echo "step_spread_pct = $&spread"
.endc

.end
