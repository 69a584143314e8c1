* =============================================================================
* common_mode_settling.sp   Two preset cores of known settling
* =============================================================================

* PWR_ON rises at 10 ns and the run ends at 800 ns. Each core's outputs sit
* 0.1 V either side of a common mode that ramps to 600 mV, from 1.2 V by
* 300 ns in the core preset high and from 0 V by 200 ns in the one preset
* low, which carries an 8 mV kick from 441 to 449 ns. The common mode is
* sampled at 15 ns and every 10 ns after, so the high core settles at 295 ns
* and the low one at 445 ns. A late kick from 781 to 789 ns moves the low
* core's final level.
.param kick_high = 0  kick_low = 8  late_low = 0

.subckt core_high ground
VOUTP  out_p  ground  pwl(0 1.3  10n 1.3  300n 0.7
+ 441n 0.7  441.1n {0.7+kick_high*1m}  449n {0.7+kick_high*1m}  449.1n 0.7)
VOUTN  out_n  ground  pwl(0 1.1  10n 1.1  300n 0.5
+ 441n 0.5  441.1n {0.5+kick_high*1m}  449n {0.5+kick_high*1m}  449.1n 0.5)
.ends core_high

.subckt core_low ground
VOUTP  out_p  ground  pwl(0 0.1  10n 0.1  200n 0.7
+ 441n 0.7  441.1n {0.7+kick_low*1m}  449n {0.7+kick_low*1m}  449.1n 0.7
+ 781n 0.7  781.1n {0.7+late_low*1m}  789n {0.7+late_low*1m}  789.1n 0.7)
VOUTN  out_n  ground  pwl(0 -0.1  10n -0.1  200n 0.5
+ 441n 0.5  441.1n {0.5+kick_low*1m}  449n {0.5+kick_low*1m}  449.1n 0.5
+ 781n 0.5  781.1n {0.5+late_low*1m}  789n {0.5+late_low*1m}  789.1n 0.5)
.ends core_low

XCDSH  0  core_high
XCDSL  0  core_low

.tran 0.1n 800n 0 0.2n

.control
set num_threads=1
run
linearize v(xcdsh.out_p) v(xcdsh.out_n) v(xcdsl.out_p) v(xcdsl.out_n)
let tstep      = 0.1n
let vdd_level  = 1.2
let power_time = 10n
let stop_time  = 800n
source $ROOT/benches/measure/common_mode_settling.ctl
.endc

.end
