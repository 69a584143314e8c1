* =============================================================================
* phase_margin.sp           Two-pole loop of known margin for phase_margin
* =============================================================================

* The loop gain T is 1000 with poles at 10 kHz and 20 MHz, plus a resonance
* of gain peak at 2 GHz with a Q of 20. It crosses unity at 9.102 MHz with a
* margin of 65.593 degrees, or with a peak of 5 at 9.094 MHz with 65.585
* degrees and falls through unity again at 2.26 GHz. The injections return
* Tv = (3T + 1)/2 and Ti = 3T + 2, which combine to T and cross unity
* elsewhere on their own.
VSWEEP  sweep 0  dc 0 ac 1
RSWEEP  sweep 0  1k

.control
set num_threads=1
ac dec 200 1k 10g
let peak = 0
let loop = 1000/((1 + j(frequency/10k))*(1 + j(frequency/20meg)))
let loop = loop + peak/(1 + j(20*(frequency/2g - 2g/frequency)))
let tv   = (3*loop + 1)/2
let ti   = 3*loop + 2
source $ROOT/benches/measure/phase_margin.ctl
echo "start_db = $&start_db"
echo "unity_hz = $&unity_hz"
echo "margin_deg = $&margin_deg"
.endc

.end
