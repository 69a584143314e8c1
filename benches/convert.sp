* =============================================================================
* convert.sp                Mid-code conversions against their ideal codes
* =============================================================================

.include benches/parts/torcol_testbench.spice
.include benches/parts/torcol_clocking.spice
.include benches/parts/torcol_sequencer_cosim.spice

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

.param dv0 = 7.4m
.param dv1 = 21m
.param dv2 = 33.4m
.param dv3 = 45m
.param dv4 = 57m

* Each pulse discharges the photodiode in the window between the previous
* conversion's HOLD and this conversion's AZ.
IHIT photodiode 0 pwl(
+ {tconv0-35n} 0 {tconv0-34.5n} {kq*dv0} {tconv0-30.5n} {kq*dv0} {tconv0-30n} 0
+ {tconv1-35n} 0 {tconv1-34.5n} {kq*dv1} {tconv1-30.5n} {kq*dv1} {tconv1-30n} 0
+ {tconv2-35n} 0 {tconv2-34.5n} {kq*dv2} {tconv2-30.5n} {kq*dv2} {tconv2-30n} 0
+ {tconv3-35n} 0 {tconv3-34.5n} {kq*dv3} {tconv3-30.5n} {kq*dv3} {tconv3-30n} 0
+ {tconv4-35n} 0 {tconv4-34.5n} {kq*dv4} {tconv4-30.5n} {kq*dv4} {tconv4-30n} 0)

VTEST  test  0 0
VSTEP  vstep 0 0

.tran 0.1n 1.61u 0 0.2n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

.control
set num_threads=1
save v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep  = 0.1n
let period = 200n

run
linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let half  = vdd_level / 2
let worst = 0
let k = 0
while k lt 5
  let t0   = tfirst + k*period
  let vsig = v(col)[floor((t0 + 19.5n)/tstep + 0.5)]
  let vrst = v(col)[floor((t0 + 89.5n)/tstep + 0.5)]
  let dv   = vrst - vsig
  let ideal = floor(dv/2m)
  if ideal lt 0
    let ideal = 0
  end
  if ideal gt 31
    let ideal = 31
  end
  let index = floor((t0 + period + 100n)/tstep + 0.5)
  let code = 16*(v(code4)[index] gt half) + 8*(v(code3)[index] gt half)
  let code = code + 4*(v(code2)[index] gt half) + 2*(v(code1)[index] gt half)
  let code = code + (v(code0)[index] gt half)
  let isvalid = v(valid)[index] gt half
  if isvalid = 0
    let code = -99
  end
  let error = abs(code - ideal)
  if error gt worst
    let worst = error
  end
  let dvmv = dv*1000
  echo "conversion $&k input $&dvmv mV code $&code expected $&ideal"
  let k = k + 1
end
echo "code_error = $&worst"
.endc

.end
