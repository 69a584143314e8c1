* =============================================================================
* power.sp                  Active power, power-down current and wake conversion
* =============================================================================

.include benches/parts/torcol_testbench.spice
.include build/rtl/torcol_sequencer_cells.spice

* -----------------------------------------------------------------------------
* Power cycle and clock
* -----------------------------------------------------------------------------

* The sequencer runs here as kit cells at transistor level, so its supply
* current is part of the figure. The run converts once, powers down with the
* clock stopped in its low phase, and wakes for one more conversion. Rising
* clock edges lie on a 20 ns grid from tedge, and each conversion starts 240 ns
* after the first edge that follows PWR_ON.
.param tedge      = 200n
.param tfirstconv = {tedge+240n}
.param tclockoff  = {tfirstconv+232n}
.param toff       = {tfirstconv+235n}
.param twake      = {toff+500n}
.param tclockon   = {twake+97n}
.param twakeconv  = {tclockon+248n}

VPWRSRC  pwr_source   0  pwl(0 0 {ton} 0 {ton+0.2n} {vdd} {toff} {vdd} {toff+0.2n} 0
+                            {twake} 0 {twake+0.2n} {vdd})
RPWR     pwr_source   pwr_on  50

VCLKSRC  clock_source 0  pulse(0 {vdd} {tedge-0.1n} 0.2n 0.2n 9.8n 20n)
VCLKEN   clock_enable 0  pwl(0 1 {tclockoff} 1 {tclockoff+0.1n} 0 {tclockon} 0 {tclockon+0.1n} 1)
SCLK     clock_source clk clock_enable 0 clockgate
RCLKLOW  clk 0 10k
.model clockgate sw vt=0.5 vh=0.1 ron=50 roff=1e12

* -----------------------------------------------------------------------------
* Always-on cells on a probed supply
* -----------------------------------------------------------------------------

* The supply of the always-on cells cannot be probed inside the IP without an
* ideal element, so a bench copy of the supply cell runs on its own source
* with the same PWR_ON. Its logic side sits at VSS, where the switched-off
* logic holds it in power-down, so in power-down it draws what the IP's copy
* draws. Its header's drain current is taken off to leave the always-on cells.
VALWAYS  always_supply 0  {vdd}
XALWAYS  always_supply 0 pwr_on always_logic always_ready
+        0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+        always_az always_clamp always_hold always_pixrst always_ph1 always_ph2
+        always_latch always_testsel always_b4 always_b3 always_b2 always_b1 always_b0
+        always_code4 always_code3 always_code2 always_code1 always_code0 always_valid
+        torcol_logic_supply

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

.include benches/parts/torcol_hits.spice

* Both hits aim at a column step of 33 mV, the middle of code 16.
.param power_step = 33
.param power_hit  = {hit_current(pixel_step(power_step))}

IHIT photodiode 0 pwl(
+ {tfirstconv-35n} 0 {tfirstconv-34.5n} {power_hit} {tfirstconv-30.5n} {power_hit} {tfirstconv-30n} 0
+ {twakeconv-35n}  0 {twakeconv-34.5n}  {power_hit} {twakeconv-30.5n}  {power_hit} {twakeconv-30n}  0)

VTEST  test  0 0
VSTEP  vstep 0 0

.csparam tconvert   = {tfirstconv}
.csparam tpowerdown = {toff}
.csparam twoken     = {twakeconv}
.csparam trunend    = {twakeconv+225n}

* The comparator's output latch starts from one of its stored states, since
* the operating point leaves both outputs at mid-supply with LATCH low, where
* they draw 21 uA at typical until the first decision.
.ic v(xdut.comp)=0 v(xdut.comp_n)={vdd}

* The steps keep the 0.2 ns limit of the other decks through the 600 ns
* with the clock stopped. With 1 ns, and later with 0.5 ns, the run stopped
* on a too small time step at the bench photodiode at typical.
.tran 0.1n 1.745u 0 0.2n

* The deck tightens the relative tolerance to 3e-4. At 1e-3 the run stopped
* at fast on a too small time step while the comparator's output latch
* flipped in the first conversion, with 0.15 and 0.25 ns step limits too.
.option reltol=3e-4

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* Active power is averaged over the first conversion. The power-down
* current is the sum of the supply, reference and bias currents from 385 to
* 485 ns after PWR_ON falls.
.control
set num_threads=1
save i(vdd) i(vrefsrc) i(vibias) i(valways) v(vref_source) v(col)
save v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
save @n.xdut.xseq.xsupply.xmhead.nsg13_lv_pmos[ide] @n.xalways.xmhead.nsg13_lv_pmos[ide]
save v(xdut.xseq.logic_supply)
let tstep  = 0.1n
let period = 200n
run
let run_end = trunend - 1n
source $ROOT/benches/measure/early_end.ctl
linearize i(vdd) i(vrefsrc) i(vibias) i(valways) v(vref_source) v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(xdut.xseq.logic_supply) @n.xdut.xseq.xsupply.xmhead.nsg13_lv_pmos[ide] @n.xalways.xmhead.nsg13_lv_pmos[ide]
let logic_header  = @n.xdut.xseq.xsupply.xmhead.nsg13_lv_pmos[ide]
let always_header = @n.xalways.xmhead.nsg13_lv_pmos[ide]
source $ROOT/benches/measure/power_averages.ctl

* conversions against their ideal codes
let starts    = vector(2)
let starts[0] = tconvert
let starts[1] = twoken
let code_read = period + 20n
source $ROOT/benches/measure/code_error.ctl
.endc

.end
