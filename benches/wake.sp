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
* wake after 300 or 310 ns of power-down with the clock 0, 50, 100 and 150 ns
* late. Each PWR_ON rise is placed so that the clock's first rising edge comes
* 10 ns after the offset. The clock stops in its low phase 15 ns after the
* code of the steady conversion is read, and PWR_ON falls 15 ns later.

* The long power-down is the operating point, and it converges as one at
* every corner. The logic supply is held at VSS and every sequencer output by
* an always-on cell, so no node of the sequencer floats. The comparator's
* output latch is symmetric with LATCH low, and the operating point leaves
* both its outputs at mid-supply, drawing 21 uA at typical. The initial
* condition puts it in one of its two stored states.
.ic v(xdut.comp)=0 v(xdut.comp_n)={vdd}

VPWRSRC  pwr_source   0  pwl(
+ 0 0  20n 0  20.2n {vdd}  1320n {vdd}
+ 1320.2n 0  1620n 0  1620.2n {vdd}  2920n {vdd}
+ 2920.2n 0  3230n 0  3230.2n {vdd}  4580n {vdd}
+ 4580.2n 0  4880n 0  4880.2n {vdd}  6280n {vdd}
+ 6280.2n 0  6590n 0  6590.2n {vdd})
RPWR     pwr_source   pwr_on  50

VCLKSRC  clock_source 0  pulse(0 {vdd} 9.9n 0.2n 0.2n 9.8n 20n)
VCLKEN   clock_enable 0  pwl(
+ 0 0  625n 0  625.1n 1  1305n 1
+ 1305.1n 0  1625n 0  1625.1n 1  2905n 1
+ 2905.1n 0  3285n 0  3285.1n 1  4565n 1
+ 4565.1n 0  4985n 0  4985.1n 1  6265n 1
+ 6265.1n 0  6745n 0  6745.1n 1)
SCLK     clock_source clk clock_enable 0 clockgate
RCLKLOW  clk 0 10k
.model clockgate sw vt=0.5 vh=0.1 ron=50 roff=1e12

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

.include benches/parts/torcol_hits.spice

* Every hit aims at a column step of 25 mV, the middle of code 12, so that
* small drifts between conversions do not move the code across a transition.
.param wake_step = 25
.param wake_hit  = {hit_current(pixel_step(wake_step))}

* One pulse precedes each conversion of each wake.
IHIT photodiode 0 pwl(
+ 835n 0  835.5n {wake_hit}  839.5n {wake_hit}  840n 0
+ 1035n 0  1035.5n {wake_hit}  1039.5n {wake_hit}  1040n 0
+ 1835n 0  1835.5n {wake_hit}  1839.5n {wake_hit}  1840n 0
+ 2035n 0  2035.5n {wake_hit}  2039.5n {wake_hit}  2040n 0
+ 2235n 0  2235.5n {wake_hit}  2239.5n {wake_hit}  2240n 0
+ 2435n 0  2435.5n {wake_hit}  2439.5n {wake_hit}  2440n 0
+ 2635n 0  2635.5n {wake_hit}  2639.5n {wake_hit}  2640n 0
+ 3495n 0  3495.5n {wake_hit}  3499.5n {wake_hit}  3500n 0
+ 3695n 0  3695.5n {wake_hit}  3699.5n {wake_hit}  3700n 0
+ 3895n 0  3895.5n {wake_hit}  3899.5n {wake_hit}  3900n 0
+ 4095n 0  4095.5n {wake_hit}  4099.5n {wake_hit}  4100n 0
+ 4295n 0  4295.5n {wake_hit}  4299.5n {wake_hit}  4300n 0
+ 5195n 0  5195.5n {wake_hit}  5199.5n {wake_hit}  5200n 0
+ 5395n 0  5395.5n {wake_hit}  5399.5n {wake_hit}  5400n 0
+ 5595n 0  5595.5n {wake_hit}  5599.5n {wake_hit}  5600n 0
+ 5795n 0  5795.5n {wake_hit}  5799.5n {wake_hit}  5800n 0
+ 5995n 0  5995.5n {wake_hit}  5999.5n {wake_hit}  6000n 0
+ 6955n 0  6955.5n {wake_hit}  6959.5n {wake_hit}  6960n 0
+ 7155n 0  7155.5n {wake_hit}  7159.5n {wake_hit}  7160n 0
+ 7355n 0  7355.5n {wake_hit}  7359.5n {wake_hit}  7360n 0
+ 7555n 0  7555.5n {wake_hit}  7559.5n {wake_hit}  7560n 0)

VTEST  test  0 0
VSTEP  vstep 0 0

.tran 0.1n 7.82u 0 0.3n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* The steady code of each wake is that of its first conversion starting 1 us
* or more after PWR_ON.
* The XSPICE elements make ngspice hold the truncation tolerance of the
* whole circuit at 1. The deck sets it back to the usual 7.
.control
set num_threads=1
set xtrtol=7
save v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let tstep  = 0.1n
let period = 200n
compose wakeat  values 20n 1620n 3230n 4880n 6590n
compose offsets values 600n 0n 50n 100n 150n
compose firsts  values 870n 1870n 3530n 5230n 6990n
compose steadys values 1070n 2670n 4330n 6030n 7590n
run
let run_end = 7.81e-6
source $ROOT/benches/measure/early_end.ctl
linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let code_read = period + 20n
source $ROOT/benches/measure/wake_time.ctl
.endc

.end
