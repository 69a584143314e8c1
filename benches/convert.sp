* =============================================================================
* convert.sp                Mid-code conversions against their ideal codes
* =============================================================================

.include benches/parts/torcol_testbench.spice
.include benches/parts/torcol_clocking.spice
.include benches/parts/torcol_sequencer_cosim.spice

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

.include benches/parts/torcol_hits.spice

* Mid-code inputs of 11, 25, 39 and 53 mV, with the last one beyond full
* scale to show the clip at 31. The table's steps land 0.4 to 1.7 mV low on
* the channel's column, more at slow, so the intended steps are set per
* corner from earlier runs.
.param dv0 = {vdd < 1.14 ? 11.9 : 12.1}
.param dv1 = {vdd < 1.14 ? 26.7 : 25.45}
.param dv2 = {vdd < 1.14 ? 40.25 : 39.45}
.param dv3 = {vdd < 1.14 ? 54.15 : 53.55}
.param dv4 = 70

* Each pulse discharges the photodiode in the window between the previous
* conversion's HOLD and this conversion's AZ.
VWINDOW  window 0 pulse(0 1 {tconv0-35n} 0.5n 0.5n 4n 200n)
VLEVEL   level  0 pwl(0 {dv0} {tconv0+100n} {dv0} {tconv0+101n} {dv1}
+        {tconv1+100n} {dv1} {tconv1+101n} {dv2} {tconv2+100n} {dv2} {tconv2+101n} {dv3}
+        {tconv3+100n} {dv3} {tconv3+101n} {dv4})
BHIT     photodiode 0 i = 1u * v(window) * ({hit0} + {hit1}*v(level)
+        + {hit2}*v(level)*v(level) + {hit3}*v(level)*v(level)*v(level))

VTEST  test  0 0
VSTEP  vstep 0 0

.tran 0.1n 1.61u 0 0.2n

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
if tend < tfirst + 5*period + 100n
  echo "transient ended early at $&tend s"
  quit 1
end
linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let half  = vdd_level / 2
let worst = 0
let k = 0
while k lt 5
  let t0   = tfirst + k*period
  let vsig = v(col)[floor((t0 + 19.5n)/tstep + 0.5)]
  let vrst = v(col)[floor((t0 + 89.5n)/tstep + 0.5)]
  let dv   = vrst - vsig
  let ideal = floor(dv/2m)
  if ideal lt 0
    let ideal = 0
  end
  if ideal gt 31
    let ideal = 31
  end
  let index = floor((t0 + period + 100n)/tstep + 0.5)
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
  let dvmv = dv*1000
  echo "conversion $&k input $&dvmv mV code $&code expected $&ideal"
  let k = k + 1
end
echo "code_error = $&worst"
.endc

.end
