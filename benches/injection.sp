* =============================================================================
* injection.sp              Clamp and HOLD injection at three inputs
* =============================================================================

.include benches/parts/torcol_testbench.spice
.include benches/parts/torcol_clocking.spice
.include benches/parts/torcol_sequencer_cosim.spice

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

.include benches/parts/torcol_hits.spice

* Zero input cancels the injection between the two sides, so mid-scale and
* a higher input are measured too, where the HOLD switches sit apart.
* Conversions 0 and 1 get no hit. Each pulse comes just after the previous
* HOLD, so the column has settled before AZ opens and its drift does not
* add to the clamp step.
.param mid_step  = 25
.param high_step = 39.5
.param mid_hit   = {hit_current(pixel_step(mid_step))}
.param high_hit  = {hit_current(pixel_step(high_step))}

IHIT photodiode 0 pwl(
+ {tconv2-105n} 0 {tconv2-104.5n} {mid_hit}  {tconv2-100.5n} {mid_hit}  {tconv2-100n} 0
+ {tconv3-105n} 0 {tconv3-104.5n} {high_hit} {tconv3-100.5n} {high_hit} {tconv3-100n} 0)

VTEST  test  0 0
VSTEP  vstep 0 0

.tran 0.1n {tconv3+100n} 0 0.3n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* Conversions 1 to 3 are measured, and the mid-scale one gives the
* comparator node gain.
* The XSPICE elements make ngspice hold the truncation tolerance of the
* whole circuit at 1. The deck sets it back to the usual 7.
.control
set num_threads=1
set xtrtol=7
save v(col) v(xdut.cmpp) v(xdut.cmpn)
let tstep  = 0.1n
let period = 200n

run
let run_end = tfirst + 3*period + 99n
source $ROOT/benches/measure/early_end.ctl
linearize v(col) v(xdut.cmpp) v(xdut.cmpn)
let starts          = tfirst + (vector(3) + 1)*period
let gain_conversion = 1
source $ROOT/benches/measure/injection_residual.ctl
.endc

.end
