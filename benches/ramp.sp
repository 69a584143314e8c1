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

.tran 0.1n {tconv0+(lead+steps)*200n+120n} 0 0.3n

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
let run_end = rampstart + conversions*200n + 100n
source $ROOT/benches/measure/early_end.ctl
linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let starts       = rampstart + vector(conversions)*period
let code_read    = period + 100n
let step_mv      = 1
let lowest_code  = 8
let highest_code = 23
source $ROOT/benches/measure/ramp_codes.ctl
.endc

.end
