* =============================================================================
* ramp_codes.sp             Eight conversions of known codes for ramp_codes
* =============================================================================

* Column steps in mV, one per conversion. Their spacing departs from 1 mV by
* 0.3 mV once and by 0.2 mV once, a spread of 30%. The codes 2, 4, 5, 4, 5,
* 4, 8 and 9 leave 3, 6 and 7 of the codes 3 to 7 missing and fall twice.
* Each conversion starts 200 ns after the last, its column holds the signal
* level from 1 to 50 ns and then the reset level, and its code is read
* 300 ns after its start.
.param dv0 = 10   dv1 = 11   dv2 = 12.3 dv3 = 13.3
.param dv4 = 14.3 dv5 = 15.1 dv6 = 16.1 dv7 = 17.1

VCOL   col   0  pwl(0 0.5
+ 101n 0.5  101.1n {0.5-dv0*1m}  150n {0.5-dv0*1m}  150.1n 0.5
+ 301n 0.5  301.1n {0.5-dv1*1m}  350n {0.5-dv1*1m}  350.1n 0.5
+ 501n 0.5  501.1n {0.5-dv2*1m}  550n {0.5-dv2*1m}  550.1n 0.5
+ 701n 0.5  701.1n {0.5-dv3*1m}  750n {0.5-dv3*1m}  750.1n 0.5
+ 901n 0.5  901.1n {0.5-dv4*1m}  950n {0.5-dv4*1m}  950.1n 0.5
+ 1101n 0.5 1101.1n {0.5-dv5*1m} 1150n {0.5-dv5*1m} 1150.1n 0.5
+ 1301n 0.5 1301.1n {0.5-dv6*1m} 1350n {0.5-dv6*1m} 1350.1n 0.5
+ 1501n 0.5 1501.1n {0.5-dv7*1m} 1550n {0.5-dv7*1m} 1550.1n 0.5)
VCODE  code  0  pwl(0 2  500n 2  500.1n 4  700n 4  700.1n 5  900n 5  900.1n 4
+ 1100n 4  1100.1n 5  1300n 5  1300.1n 4  1500n 4  1500.1n 8  1700n 8  1700.1n 9)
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
linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep        = 0.1n
let vdd_level    = 1.2
let starts       = 100n + vector(8)*200n
let code_read    = 300n
let step_mv      = 1
let lowest_code  = 3
let highest_code = 7
source $ROOT/benches/measure/ramp_codes.ctl
.endc

.end
