* =============================================================================
* input_noise.sp            Two RC filters and a divider of known noise
* =============================================================================

* Weighted for two samples T = 50 ns apart, the noise of an RC filter
* integrates to kT/C (1 - exp(-T/RC)). At 27 C the HOLD filter gives
* 51.181 uV and the clamp filter 29.930 uV. The divider refers 5.7578 nV/rtHz
* to its input, 45.519 uV over the 8 ns between the comparator edges. A
* column gain of 2 halves all three.
VIN      in     0      dc 0 ac 1
RHOLD    in     hold   50k
CHOLD    hold   0      1p
RCLAMP   in     clamp  6.25k
CCLAMP   clamp  0      4p
RTOP     in     half   1k
RBOTTOM  half   0      1k

.csparam twindow = 50n

.control
set num_threads=1
noise v(hold) VIN dec 100 1k 100G
set hold_plot = noise1
noise v(clamp) VIN dec 100 1k 100G
set clamp_plot = noise3
noise v(half) VIN dec 10 100meg 1G
set comparator_plot = noise5
let latched     = 5n
let tripped     = 13n
let column_gain = 2
source $ROOT/benches/measure/input_noise.ctl
.endc

.end
