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

* Mid-code column steps of 11, 25, 39 and 53 mV, and one beyond full scale to
* show the clip at 31.
.param step0 = 11
.param step1 = 25
.param step2 = 39
.param step3 = 53
.param step4 = 70

* Each pulse discharges the photodiode in the window between the previous
* conversion's HOLD and this conversion's AZ.
VWINDOW  window 0 pulse(0 1 {tconv0-35n} 0.5n 0.5n 4n 200n)
VLEVEL   level  0 pwl(0 {pixel_step(step0)} {tconv0+100n} {pixel_step(step0)}
+        {tconv0+101n} {pixel_step(step1)} {tconv1+100n} {pixel_step(step1)}
+        {tconv1+101n} {pixel_step(step2)} {tconv2+100n} {pixel_step(step2)}
+        {tconv2+101n} {pixel_step(step3)} {tconv3+100n} {pixel_step(step3)}
+        {tconv3+101n} {pixel_step(step4)})
BHIT     photodiode 0 i = v(window) * hit_current(v(level))

.csparam process_control = {sg13g2_lv_nmos_ctl}
.csparam passive_scale   = {cap_cpara}

VTEST  test  0 0
VSTEP  vstep 0 0

.tran 0.1n 1.61u 0 0.3n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* The XSPICE elements make ngspice hold the truncation tolerance of the
* whole circuit at 1. The deck sets it back to the usual 7.
.control
set num_threads=1
set xtrtol=7
save v(col) v(level) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep  = 0.1n
let period = 200n

run
let run_end = tfirst + 5*period + 100n
source $ROOT/benches/measure/early_end.ctl
linearize v(col) v(level) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let starts    = tfirst + vector(5)*period
let code_read = period + 100n
source $ROOT/benches/measure/code_error.ctl

* pixel steps for the hit calibration
echo "kit corner sg13g2_lv_nmos_ctl $&process_control cap_cpara $&passive_scale vdd $&vdd_level"
let k = 0
while k lt length(starts)
  let pixel = v(level)[floor((starts[k] - 33n)/tstep + 0.5)]
  echo "conversion $&k pixel step $&pixel mV"
  let k = k + 1
end
.endc

.end
