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

.tran 0.1n {tconv0+3*period+230n} 0 0.2n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep = 0.1n
run
let tend = time[length(time) - 1]
if tend < tfirst + 3*test_period + 220n
  echo "transient ended early at $&tend s"
  quit 1
end
linearize v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let half  = vdd_level / 2
let worst = 0
let reference = 0
let j = 0
while j lt 4
  let index = floor((tfirst + j*test_period + 220n)/tstep + 0.5)
  let code = 16*(v(code4)[index] gt half) + 8*(v(code3)[index] gt half)
  let code = code + 4*(v(code2)[index] gt half) + 2*(v(code1)[index] gt half)
  let code = code + (v(code0)[index] gt half)
  let isvalid = v(valid)[index] gt half
  if j eq 0
    let reference = code
  end
  let expected = reference + 8*j
  let error = abs(code - expected)
  if isvalid eq 0
    let error = 99
  end
  if error gt worst
    let worst = error
  end
  echo "test step $&j code $&code expected $&expected"
  let j = j + 1
end
echo "step_error = $&worst"
.endc

.end
