* =============================================================================
* wake_time.sp              Two wakes of known codes for wake_time
* =============================================================================

* The first wake rises at 0 ns and converts at 100 to 900 ns, steady at
* code 12, with a wrong code at 100 ns and an invalid one at 300 ns. The
* second rises at 1200 ns and converts 250 to 850 ns after it, steady at
* code 20, wrong at 250 ns. The latest wrong start is 300 ns, after which
* the second wake converts first, at 450 ns. Codes are read 220 ns after
* each start. The column steps are 25 mV in the first wake, but 25.6 mV at
* 300 ns, and 41 mV in the second, but 40.8 mV at 450 ns after it, 0.2 and
* 0.4 LSB from their nearest transitions.
VCOL   col   0  pwl(0 0.5
+ 110n 0.5  110.1n 0.475  150n 0.475  150.1n 0.5
+ 310n 0.5  310.1n 0.4744  350n 0.4744  350.1n 0.5
+ 510n 0.5  510.1n 0.475  550n 0.475  550.1n 0.5
+ 710n 0.5  710.1n 0.475  750n 0.475  750.1n 0.5
+ 910n 0.5  910.1n 0.475  950n 0.475  950.1n 0.5
+ 1460n 0.5  1460.1n 0.459  1500n 0.459  1500.1n 0.5
+ 1660n 0.5  1660.1n 0.4592  1700n 0.4592  1700.1n 0.5
+ 1860n 0.5  1860.1n 0.459  1900n 0.459  1900.1n 0.5
+ 2060n 0.5  2060.1n 0.459  2100n 0.459  2100.1n 0.5)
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
