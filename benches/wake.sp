* =============================================================================
* wake.sp                   First good conversion after power-down
* =============================================================================

.include benches/parts/torcol_testbench.spice
.include benches/parts/torcol_sequencer_cosim.spice

* -----------------------------------------------------------------------------
* Power cycles
* -----------------------------------------------------------------------------

* The co-simulated sequencer runs one transient per deck, so the five wakes
* follow each other in one run. The first starts from the operating point,
* an arbitrarily long power-down, with the clock 600 ns late. The others
* wake after 300 ns of power-down with the clock 0, 50, 100 and 150 ns late.
* Each PWR_ON rise is placed so that the clock's first rising edge comes
* 10 ns after the offset, and the clock stops in its low phase.

* The long power-down is the operating point, and it converges as one at
* every corner. The logic supply is held at VSS and every sequencer output by
* an always-on cell, so no node of the sequencer floats. The comparator's
* output latch is symmetric with LATCH low, and the operating point leaves
* both its outputs at mid-supply, drawing 21 uA at typical. The initial
* condition puts it in one of its two stored states.
.ic v(xdut.comp)=0 v(xdut.comp_n)={vdd}

* The hit lands near 25 mV, inside code 12, at every corner, so that small
* drifts between conversions do not move the code across a transition.
.param dvwake = {vdd < 1.14 ? 22.6m : (vdd > 1.26 ? 19.6m : 21m)}

VPWRSRC  pwr_source   0  pwl(
+ 0 0  20n 0  20.2n {vdd}  1520n {vdd}
+ 1520.2n 0  1820n 0  1820.2n {vdd}  3320n {vdd}
+ 3320.2n 0  3630n 0  3630.2n {vdd}  5130n {vdd}
+ 5130.2n 0  5440n 0  5440.2n {vdd}  6940n {vdd}
+ 6940.2n 0  7250n 0  7250.2n {vdd}  8750n {vdd}
+ 8750.2n 0)
RPWR     pwr_source   pwr_on  50

VCLKSRC  clock_source 0  pulse(0 {vdd} 9.9n 0.2n 0.2n 9.8n 20n)
VCLKEN   clock_enable 0  pwl(
+ 0 0  625n 0  625.1n 1  1505n 1
+ 1505.1n 0  1825n 0  1825.1n 1  3305n 1
+ 3305.1n 0  3685n 0  3685.1n 1  5125n 1
+ 5125.1n 0  5545n 0  5545.1n 1  6925n 1
+ 6925.1n 0  7405n 0  7405.1n 1  8745n 1
+ 8745.1n 0)
SCLK     clock_source clk clock_enable 0 clockgate
RCLKLOW  clk 0 10k
.model clockgate sw vt=0.5 vh=0.1 ron=50 roff=1e12

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* One mid-code pulse precedes each conversion of each wake.
IHIT photodiode 0 pwl(
+ 795n 0  795.5n {kq*dvwake}  799.5n {kq*dvwake}  800n 0
+ 995n 0  995.5n {kq*dvwake}  999.5n {kq*dvwake}  1000n 0
+ 1995n 0  1995.5n {kq*dvwake}  1999.5n {kq*dvwake}  2000n 0
+ 2195n 0  2195.5n {kq*dvwake}  2199.5n {kq*dvwake}  2200n 0
+ 2395n 0  2395.5n {kq*dvwake}  2399.5n {kq*dvwake}  2400n 0
+ 2595n 0  2595.5n {kq*dvwake}  2599.5n {kq*dvwake}  2600n 0
+ 2795n 0  2795.5n {kq*dvwake}  2799.5n {kq*dvwake}  2800n 0
+ 3855n 0  3855.5n {kq*dvwake}  3859.5n {kq*dvwake}  3860n 0
+ 4055n 0  4055.5n {kq*dvwake}  4059.5n {kq*dvwake}  4060n 0
+ 4255n 0  4255.5n {kq*dvwake}  4259.5n {kq*dvwake}  4260n 0
+ 4455n 0  4455.5n {kq*dvwake}  4459.5n {kq*dvwake}  4460n 0
+ 4655n 0  4655.5n {kq*dvwake}  4659.5n {kq*dvwake}  4660n 0
+ 5715n 0  5715.5n {kq*dvwake}  5719.5n {kq*dvwake}  5720n 0
+ 5915n 0  5915.5n {kq*dvwake}  5919.5n {kq*dvwake}  5920n 0
+ 6115n 0  6115.5n {kq*dvwake}  6119.5n {kq*dvwake}  6120n 0
+ 6315n 0  6315.5n {kq*dvwake}  6319.5n {kq*dvwake}  6320n 0
+ 6515n 0  6515.5n {kq*dvwake}  6519.5n {kq*dvwake}  6520n 0
+ 7575n 0  7575.5n {kq*dvwake}  7579.5n {kq*dvwake}  7580n 0
+ 7775n 0  7775.5n {kq*dvwake}  7779.5n {kq*dvwake}  7780n 0
+ 7975n 0  7975.5n {kq*dvwake}  7979.5n {kq*dvwake}  7980n 0
+ 8175n 0  8175.5n {kq*dvwake}  8179.5n {kq*dvwake}  8180n 0
+ 8375n 0  8375.5n {kq*dvwake}  8379.5n {kq*dvwake}  8380n 0)

VTEST  test  0 0
VSTEP  vstep 0 0

* The deck runs at reltol 1e-4. At 1e-3, ngspice rejected a time step across
* the PWR_ON fall after the co-simulated sequencer had seen it, and stopped
* with a time reversal in Icarus at typical and fast.
.option reltol=1e-4
.tran 0.1n 8.75u 0 0.2n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* The steady code of each wake is that of its first conversion starting 1 us
* or more after PWR_ON. wake_ns is the start, after PWR_ON, of the first
* conversion over all wakes that follows the latest wrong one.
.control
set num_threads=1
save v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep      = 0.1n
let period     = 200n
let half       = vdd_level / 2
let latest_bad = -1
compose wakeat  values 20n 1820n 3630n 5440n 7250n
compose offsets values 600n 0n 50n 100n 150n
compose firsts  values 830n 2030n 3890n 5750n 7610n
compose steadys values 1030n 2830n 4690n 6550n 8410n
run
let tend = time[length(time) - 1]
if tend < 8.7e-6
  echo "transient ended early at $&tend s"
  quit 1
end
linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)

let r = 0
while r lt 5
  let steady_start = steadys[r]
  let index = floor((steady_start + period + 20n)/tstep + 0.5)
  let steady = 16*(v(code4)[index] gt half) + 8*(v(code3)[index] gt half)
  let steady = steady + 4*(v(code2)[index] gt half) + 2*(v(code1)[index] gt half)
  let steady = steady + (v(code0)[index] gt half)
  let vsig = v(col)[floor((steady_start + 19.5n)/tstep + 0.5)]
  let vrst = v(col)[floor((steady_start + 89.5n)/tstep + 0.5)]
  let dvmv = (vrst - vsig)*1000
  let offsetns = offsets[r]*1e9
  echo "clock offset $&offsetns ns steady code $&steady input $&dvmv mV"

  let start = firsts[r]
  while start lt steady_start
    let index = floor((start + period + 20n)/tstep + 0.5)
    let code = 16*(v(code4)[index] gt half) + 8*(v(code3)[index] gt half)
    let code = code + 4*(v(code2)[index] gt half) + 2*(v(code1)[index] gt half)
    let code = code + (v(code0)[index] gt half)
    let isvalid = v(valid)[index] gt half
    let startns = (start - wakeat[r])*1e9
    echo "  conversion at $&startns ns code $&code valid $&isvalid"
    if (code ne steady) or (isvalid eq 0)
      if start - wakeat[r] gt latest_bad
        let latest_bad = start - wakeat[r]
      end
    end
    let start = start + period
  end
  let r = r + 1
end

let wake = 1
let r = 0
while r lt 5
  let start = firsts[r] - wakeat[r]
  while start le latest_bad
    let start = start + period
  end
  if start lt wake
    let wake = start
  end
  let r = r + 1
end
let wakens = wake*1e9
echo "wake_ns = $&wakens"
.endc

.end
