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

.tran 0.1n 1.61u 0 0.3n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* The XSPICE elements make ngspice hold the truncation tolerance of the
* whole circuit at 1. The deck sets it back to the usual 7.
.control
set num_threads=1
set xtrtol=7
save v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep  = 0.1n
let period = 200n

run
let run_end = tfirst + 5*period + 100n
source $ROOT/benches/measure/early_end.ctl
linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let starts    = tfirst + vector(5)*period
let code_read = period + 100n
source $ROOT/benches/measure/code_error.ctl
.endc

.end
