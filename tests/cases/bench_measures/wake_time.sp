* =============================================================================
* wake_time.sp              Two wakes of known codes for wake_time
* =============================================================================

* The first wake rises at 0 ns and converts at 100 to 900 ns, steady at
* code 12, with a wrong code at 100 ns and an invalid one at 300 ns. The
* second rises at 1200 ns and converts 250 to 850 ns after it, steady at
* code 20, wrong at 250 ns. The latest wrong start is 300 ns, after which
* the second wake converts first, at 450 ns. Codes are read 220 ns after
* each start.
VCOL   col   0  0.5
VCODE  code  0  pwl(0 3  420n 3  420.1n 12  1400n 12  1400.1n 19  1770n 19  1770.1n 20)
VVALID valid 0  pwl(0 1.2  420n 1.2  420.1n 0  620n 0  620.1n 1.2)

* code bits
B4     code4 0  v = 1.2*(floor(v(code)/16) - 2*floor(v(code)/32))
B3     code3 0  v = 1.2*(floor(v(code)/8) - 2*floor(v(code)/16))
B2     code2 0  v = 1.2*(floor(v(code)/4) - 2*floor(v(code)/8))
B1     code1 0  v = 1.2*(floor(v(code)/2) - 2*floor(v(code)/4))
B0     code0 0  v = 1.2*(floor(v(code)) - 2*floor(v(code)/2))

.tran 0.1n 2.3u 0 0.2n

.control
set num_threads=1
run
linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep     = 0.1n
let period    = 200n
let vdd_level = 1.2
let code_read = 220n
compose wakeat  values 0n 1200n
compose offsets values 0n 50n
compose firsts  values 100n 1450n
compose steadys values 900n 2050n
source $ROOT/benches/measure/wake_time.ctl
.endc

.end
