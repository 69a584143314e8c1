* =============================================================================
* code_error.sp             Five conversions of known codes for code_error
* =============================================================================

* Column steps of 11, 25, 39, -3 and 70 mV, whose ideal codes are 5, 12, 19,
* 0 and 31 with both clips. The delivered codes miss conversion 2 by two and
* conversion 4 by one. Each conversion starts 200 ns after the last, its
* column holds the signal level for 50 ns and then the reset level, and its
* code is read 300 ns after its start.
VCOL   col   0  pwl(0 0.5
+ 101n 0.5  101.1n 0.489  150n 0.489  150.1n 0.5
+ 301n 0.5  301.1n 0.475  350n 0.475  350.1n 0.5
+ 501n 0.5  501.1n 0.461  550n 0.461  550.1n 0.5
+ 701n 0.5  701.1n 0.503  750n 0.503  750.1n 0.5
+ 901n 0.5  901.1n 0.430  950n 0.430  950.1n 0.5)
VCODE  code  0  pwl(0 5  500n 5  500.1n 12  700n 12  700.1n 21  900n 21  900.1n 0
+ 1100n 0  1100.1n 30)
VVALID valid 0  1.2

* code bits
B4     code4 0  v = 1.2*(floor(v(code)/16) - 2*floor(v(code)/32))
B3     code3 0  v = 1.2*(floor(v(code)/8) - 2*floor(v(code)/16))
B2     code2 0  v = 1.2*(floor(v(code)/4) - 2*floor(v(code)/8))
B1     code1 0  v = 1.2*(floor(v(code)/2) - 2*floor(v(code)/4))
B0     code0 0  v = 1.2*(floor(v(code)) - 2*floor(v(code)/2))

.tran 0.1n 1.3u 0 0.2n

.control
set num_threads=1
run
linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep     = 0.1n
let vdd_level = 1.2
let starts    = 100n + vector(5)*200n
let code_read = 300n
source $ROOT/benches/measure/code_error.ctl
.endc

.end
