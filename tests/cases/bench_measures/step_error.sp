* =============================================================================
* step_error.sp             Four test steps of known codes for step_error
* =============================================================================

* Test conversions start 520 ns apart from 100 ns and deliver codes 2, 10,
* 20 and 25 at 220 ns after their starts. Against 8 codes a step from the
* first they miss by 0, 0, 2 and 1.
.param code1 = 10  code2 = 20  code3 = 25

VCODE  code  0  pwl(0 2  580n 2  580.1n {code1}  1100n {code1}  1100.1n {code2}
+ 1620n {code2}  1620.1n {code3})
VVALID valid 0  1.2

* code bits
B4     code4 0  v = 1.2*(floor(v(code)/16) - 2*floor(v(code)/32))
B3     code3 0  v = 1.2*(floor(v(code)/8) - 2*floor(v(code)/16))
B2     code2 0  v = 1.2*(floor(v(code)/4) - 2*floor(v(code)/8))
B1     code1 0  v = 1.2*(floor(v(code)/2) - 2*floor(v(code)/4))
B0     code0 0  v = 1.2*(floor(v(code)) - 2*floor(v(code)/2))

.tran 0.1n 1.9u 0 0.2n

.control
set num_threads=1
run
linearize v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep          = 0.1n
let vdd_level      = 1.2
let starts         = 100n + vector(4)*520n
let code_read      = 220n
let codes_per_step = 8
source $ROOT/benches/measure/step_error.ctl
.endc

.end
