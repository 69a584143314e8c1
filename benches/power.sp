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

.param dvpower = 33m

IHIT photodiode 0 pwl(
+ {tfirstconv-35n} 0 {tfirstconv-34.5n} {kq*dvpower} {tfirstconv-30.5n} {kq*dvpower} {tfirstconv-30n} 0
+ {twakeconv-35n}  0 {twakeconv-34.5n}  {kq*dvpower} {twakeconv-30.5n}  {kq*dvpower} {twakeconv-30n}  0)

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

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* Active power counts the supply, the reference and the bias current drawn at
* the supply voltage, averaged over the first conversion. The power-down
* current is the sum of the same three currents from 385 to 485 ns after
* PWR_ON falls. Its split takes the logic from the drain current of the IP's
* header, the always-on cells from the bench copy, and the analog blocks with
* the clock buffer as the rest of the supply plus the reference.
.control
set num_threads=1
save i(vdd) i(vrefsrc) i(vibias) i(valways) v(vref_source) v(col)
save v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
save @n.xdut.xseq.xsupply.xmhead.nsg13_lv_pmos[ide] @n.xalways.xmhead.nsg13_lv_pmos[ide]
save v(xdut.xseq.logic_supply)
let tstep  = 0.1n
let period = 200n
run
let tend = time[length(time) - 1]
if tend < trunend - 1n
  echo "transient ended early at $&tend s"
  quit 1
end
linearize i(vdd) i(vrefsrc) i(vibias) i(valways) v(vref_source) v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(xdut.xseq.logic_supply) @n.xdut.xseq.xsupply.xmhead.nsg13_lv_pmos[ide] @n.xalways.xmhead.nsg13_lv_pmos[ide]
let supply    = -i(vdd)
let reference = -i(vrefsrc)
let bias      = i(vibias)
let header    = @n.xdut.xseq.xsupply.xmhead.nsg13_lv_pmos[ide]
let copy      = -i(valways) - @n.xalways.xmhead.nsg13_lv_pmos[ide]

* active power
let total     = supply*vdd_level + reference*v(vref_source) + bias*vdd_level
let first     = floor(tconvert/tstep + 0.5)
let last      = floor((tconvert + period)/tstep + 0.5)
let active_uw = mean(total[first,last])*1e6
let supply_ua = mean(supply[first,last])*1e6
let logic_ua  = mean(header[first,last])*1e6
let lowest    = vecmin(v(xdut.xseq.logic_supply)[first,last])
echo "active supply current $&supply_ua uA, of which the logic header $&logic_ua uA"
echo "lowest logic supply $&lowest V"
echo "active_uw = $&active_uw"

* power-down branches
let first        = floor((tpowerdown + 385n)/tstep + 0.5)
let last         = floor((tpowerdown + 485n)/tstep + 0.5)
let idle         = abs(supply) + abs(reference) + abs(bias)
let powerdown_ua = mean(idle[first,last])*1e6
let logic_na     = mean(header[first,last])*1e9
let always_na    = mean(copy[first,last])*1e9
let rest         = supply + reference
let analog_na    = mean(rest[first,last])*1e9 - logic_na - always_na
let ibias_na     = mean(bias[first,last])*1e9
let first        = floor((tpowerdown + 285n)/tstep + 0.5)
let last         = floor((tpowerdown + 385n)/tstep + 0.5)
let earlier_ua   = mean(idle[first,last])*1e6
echo "power-down current $&earlier_ua uA from 285 to 385 ns"
echo "powerdown_ua = $&powerdown_ua"
echo "powerdown_logic_na = $&logic_na"
echo "powerdown_always_on_na = $&always_na"
echo "powerdown_analog_na = $&analog_na"
echo "powerdown_ibias_na = $&ibias_na"

* conversions against their ideal codes
let half  = vdd_level / 2
let worst = 0
let k = 0
while k lt 2
  let t0 = tconvert
  if k = 1
    let t0 = twoken
  end
  let vsig  = v(col)[floor((t0 + 19.5n)/tstep + 0.5)]
  let vrst  = v(col)[floor((t0 + 89.5n)/tstep + 0.5)]
  let dv    = vrst - vsig
  let ideal = floor(dv/2m)
  if ideal lt 0
    let ideal = 0
  end
  if ideal gt 31
    let ideal = 31
  end
  let index = floor((t0 + period + 20n)/tstep + 0.5)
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
