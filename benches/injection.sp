* =============================================================================
* injection.sp              Clamp and HOLD injection at three inputs
* =============================================================================

.include benches/parts/torcol_testbench.spice
.include benches/parts/torcol_clocking.spice
.include benches/parts/torcol_sequencer_cosim.spice

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* Zero input cancels the injection between the two sides, so mid-scale and
* full scale are measured too, where the HOLD switches sit far apart. Each
* pulse comes just after the previous HOLD, so the column has settled before
* AZ opens and its drift does not add to the clamp step.
.param dv0 = 0
.param dv1 = 0
.param dv2 = 25m
.param dv3 = 39.5m

IHIT photodiode 0 pwl(
+ {tconv0-105n} 0 {tconv0-104.5n} {kq*dv0} {tconv0-100.5n} {kq*dv0} {tconv0-100n} 0
+ {tconv1-105n} 0 {tconv1-104.5n} {kq*dv1} {tconv1-100.5n} {kq*dv1} {tconv1-100n} 0
+ {tconv2-105n} 0 {tconv2-104.5n} {kq*dv2} {tconv2-100.5n} {kq*dv2} {tconv2-100n} 0
+ {tconv3-105n} 0 {tconv3-104.5n} {kq*dv3} {tconv3-100.5n} {kq*dv3} {tconv3-100n} 0)

VTEST  test  0 0
VSTEP  vstep 0 0

.tran 0.1n {tconv3+100n} 0 0.2n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* The clamp step is the differential left on CMPP-CMPN once the clamp has
* opened and before PIXRST moves the column. The HOLD step is the change
* between just before HOLD opens and just before the first DAC update.
.control
set num_threads=1
save v(col) v(xdut.cmpp) v(xdut.cmpn)
let tstep  = 0.1n
let period = 200n

run
let tend = time[length(time) - 1]
if tend < tfirst + 3*period + 99n
  echo "transient ended early at $&tend s"
  quit 1
end
linearize v(col) v(xdut.cmpp) v(xdut.cmpn)
let diff  = v(xdut.cmpp) - v(xdut.cmpn)
let steps = vector(6)*0
let k = 1
while k le 3
  let t0 = tfirst + k*period
  let vsig  = v(col)[floor((t0 + 19.5n)/tstep + 0.5)]
  let vrst  = v(col)[floor((t0 + 89.5n)/tstep + 0.5)]
  let dv    = vrst - vsig
  let clamped  = diff[floor((t0 + 29n)/tstep + 0.5)]
  let released = diff[floor((t0 + 38n)/tstep + 0.5)]
  let held     = diff[floor((t0 + 89.5n)/tstep + 0.5)]
  let frozen   = diff[floor((t0 + 99n)/tstep + 0.5)]
  let steps[2*k-2] = released - clamped
  let steps[2*k-1] = frozen - held
  if k eq 2
    let gain = (held - released) / dv
  end
  let dvmv     = dv*1000
  let clampmv  = (released - clamped)*1000
  let holdmv   = (frozen - held)*1000
  echo "input $&dvmv mV clamp step $&clampmv mV hold step $&holdmv mV"
  let k = k + 1
end
let lsb   = 2m*gain
let worst = maximum(abs(steps)) / lsb
echo "comparator node gain $&gain per input volt"
echo "residual_lsb = $&worst"
.endc

.end
