* =============================================================================
* tester.sp                 Production test steps through the TEST path
* =============================================================================

.include benches/parts/torcol_testbench.spice
.include benches/parts/torcol_clocking.spice
.include benches/parts/torcol_sequencer_cosim.spice

* -----------------------------------------------------------------------------
* Tester
* -----------------------------------------------------------------------------

* Each test conversion starts 520 ns after the previous one. A change of
* TEST enters two cycles of AZ before the next conversion, so TEST rises
* 50 ns ahead of each test conversion (the first during the wake preamble)
* and falls 30 ns after its code is delivered, which ends the capture state
* with a normal conversion.
.param period   = 520n
.param pedestal = 36m
.param step1    = {pedestal+64m}
.param step2    = {pedestal+128m}
.param step3    = {pedestal+192m}

VTESTSRC test_source 0 pwl(
+ 0 0 {tconv0-100n} 0 {tconv0-99.8n} {vdd}
+ {tconv0+230n} {vdd} {tconv0+230.2n} 0
+ {tconv0+period-50n} 0 {tconv0+period-49.8n} {vdd}
+ {tconv0+period+230n} {vdd} {tconv0+period+230.2n} 0
+ {tconv0+2*period-50n} 0 {tconv0+2*period-49.8n} {vdd}
+ {tconv0+2*period+230n} {vdd} {tconv0+2*period+230.2n} 0
+ {tconv0+3*period-50n} 0 {tconv0+3*period-49.8n} {vdd}
+ {tconv0+3*period+230n} {vdd} {tconv0+3*period+230.2n} 0)
RTEST    test_source test 50

* The step rises in the PIXRST cycle and returns to zero in the capture
* state, where the amplifier is back in auto-zero.
VSTEPSRC step_source 0 pwl(
+ 0 0 {tconv0+41n} 0 {tconv0+41.2n} {pedestal}
+ {tconv0+212n} {pedestal} {tconv0+212.2n} 0
+ {tconv0+period+41n} 0 {tconv0+period+41.2n} {step1}
+ {tconv0+period+212n} {step1} {tconv0+period+212.2n} 0
+ {tconv0+2*period+41n} 0 {tconv0+2*period+41.2n} {step2}
+ {tconv0+2*period+212n} {step2} {tconv0+2*period+212.2n} 0
+ {tconv0+3*period+41n} 0 {tconv0+3*period+41.2n} {step3}
+ {tconv0+3*period+212n} {step3} {tconv0+3*period+212.2n} 0)
RSTEP    step_source vstep 50

IHIT photodiode 0 0

.csparam test_period = {period}

.tran 0.1n {tconv0+3*period+230n} 0 0.3n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* The XSPICE elements make ngspice hold the truncation tolerance of the
* whole circuit at 1. The deck sets it back to the usual 7.
.control
set num_threads=1
set xtrtol=7
save v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep = 0.1n
run
let run_end = tfirst + 3*test_period + 220n
source $ROOT/benches/measure/early_end.ctl
linearize v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let starts         = tfirst + vector(4)*test_period
let code_read      = 220n
let codes_per_step = 8
source $ROOT/benches/measure/step_error.ctl
.endc

.end
