* =============================================================================
* offset.sp                 Input-referred offset of core, DAC and comparator
* =============================================================================

.include cells/torcol_cds.spice
.include benches/parts/torcol_bench_bias.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

.param vref     = 0.092
.param t0       = 200n
.param ramptime = 500n
.param t1       = {t0+ramptime+200n}
.param dvcal    = 4m
.param vcol     = 0.5

* A shunt of 1 TOhm on every node lets the power-down operating point
* converge at slow. It draws 1 pA per volt.
.option rshunt=1e12

VDD      vdd         0   {vdd}
XIBIAS   ibias 0         torcol_bench_bias
* The bias powers up after the operating point.
VPWRSRC  pwr_on      0   pwl(0 0 10n 0 10.2n {vdd})
XBIAS    vdd 0 ibias pwr_on col vbn vbnc vbp vbpc vbcol vcm vcmc
+        torcol_bias

* -----------------------------------------------------------------------------
* Core, DAC and comparator
* -----------------------------------------------------------------------------

XCDS     vdd 0 col vstep cmpp cmpn vcm vcmc vbn vbnc vbp vbpc
+        az clamp hold ph1 ph2 test                          torcol_cds
XDAC     vdd 0 vref_dac cmpp cmpn 0 0 0 0 0                  torcol_dac
XCOMP    vdd 0 cmpp cmpn latch comp comp_n                   torcol_comp
XLOADC   comp   0 cparasitic c=5f
XLOADCN  comp_n 0 cparasitic c=5f

* -----------------------------------------------------------------------------
* Column and tester inputs
* -----------------------------------------------------------------------------

* The column sits still through the first conversion and rises by the
* calibration step in the PIXRST window of the second.
VCOLSRC  col_source 0 pwl(0 {vcol} {t1+45n} {vcol} {t1+46n} {vcol+dvcal})
RCOL     col_source col 50
VSTEP    vstep 0 0
VTEST    test  0 0

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------

VCLKSRC  clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
RCLK     clock_source clk 50

VAZ      az_source 0 pwl(0 {vdd} {t0+20n} {vdd} {t0+20.2n} 0
+                        {t1} 0 {t1+0.2n} {vdd} {t1+20n} {vdd} {t1+20.2n} 0)
RAZ      az_source az 50
VCLAMP   clamp_source 0 pwl(0 {vdd} {t0+30n} {vdd} {t0+30.2n} 0
+                        {t1} 0 {t1+0.2n} {vdd} {t1+30n} {vdd} {t1+30.2n} 0)
RCLAMP   clamp_source clamp 50
VHOLD    hold_source 0 pwl(0 {vdd} {t0+90n} {vdd} {t0+90.2n} 0
+                        {t1} 0 {t1+0.2n} {vdd} {t1+90n} {vdd} {t1+90.2n} 0)
RHOLD    hold_source hold 50

* The CMFB phases pause in the 20 ns around HOLD opening, as in the sequencer.
VPH1SRC  ph1_source 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 40n)
VPH2SRC  ph2_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 9.8n 40n)
VPHEN    ph_enable 0 pwl(0 1 {t0+72n} 1 {t0+72.1n} 0 {t0+92n} 0 {t0+92.1n} 1
+                        {t1+72n} 1 {t1+72.1n} 0 {t1+92n} 0 {t1+92.1n} 1)
SPH1     ph1_source ph1 ph_enable 0 phasegate
SPH2     ph2_source ph2 ph_enable 0 phasegate
RPH1LOW  ph1 0 10k
RPH2LOW  ph2 0 10k
.model phasegate sw vt=0.5 vh=0.1 ron=50 roff=1e12

* One decision every 10 ns from 110 ns after each start.
VLATCH   latch_source 0 pulse(0 {vdd} {t0+110n} 0.2n 0.2n 4.8n 10n)
RLATCH   latch_source latch 50

* -----------------------------------------------------------------------------
* Reference ramp
* -----------------------------------------------------------------------------

* The DAC reference sits at VREF while the clamp and HOLD sample, steps down
* once HOLD is open and then ramps, moving CMPP alone through the zero-code
* array until the comparator trips. Each ramp spans 28 mV of VREF, about
* 5 mV either side of the input-referred trip, in 0.56 mV steps (0.21 mV at
* the input). The second ramp is shifted by 10.8 mV, the trip shift that
* the 4 mV calibration step gave in a nominal run.
.param span     = 28m
.param shift    = 10.8m
VREFSRC  vref_source 0 pwl(0 {vref} {t0+95n} {vref} {t0+96n} {vref-span/2}
+                          {t0+100n} {vref-span/2} {t0+100n+ramptime} {vref+span/2}
+                          {t1-5n} {vref} {t1+95n} {vref} {t1+96n} {vref-shift-span/2}
+                          {t1+100n} {vref-shift-span/2} {t1+100n+ramptime} {vref-shift+span/2})
RREF     vref_source vref_dac 50

.csparam start0   = {t0}
.csparam start1   = {t1}
.csparam vref_set = {vref}
.csparam vdd_set  = {vdd}
.csparam calstep  = {dvcal}
.csparam rampspan = {ramptime}

.tran 0.1n {t1+110n+ramptime} 0 0.2n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* The trip is the reference midway between the latch edges of the last
* decision that reads CMPP below CMPN and the first that reads it above.
* A run whose ramp does not bracket the trip prints no figure.
.control
set num_threads=1
save v(comp) v(vref_dac)
let tstep = 0.1n
run
linearize v(comp) v(vref_dac)
let half  = vdd_set / 2
let trips = vector(2)*0
let found = vector(2)*0
let starts = vector(2)
let starts[0] = start0
let starts[1] = start1
let n = 0
while n lt 2
  let decisions = floor(rampspan/10n)
  let first = floor((starts[n] + 110n + 4n)/tstep + 0.5)
  if v(comp)[first] gt half
    let found[n] = -1
  end
  let k = 0
  while k lt decisions
    let index = floor((starts[n] + 110n + k*10n + 4n)/tstep + 0.5)
    if (found[n] = 0) and (v(comp)[index] gt half)
      let edge = floor((starts[n] + 110n + k*10n)/tstep + 0.5)
      let before = floor((starts[n] + 100n + k*10n)/tstep + 0.5)
      let trips[n] = (v(vref_dac)[edge] + v(vref_dac)[before])/2
      let found[n] = 1
    end
    let k = k + 1
  end
  let n = n + 1
end
let trip0mv = trips[0]*1000
let trip1mv = trips[1]*1000
echo "reference trip at zero input $&trip0mv mV, with calibration step $&trip1mv mV"
if (found[0] = 1) and (found[1] = 1)
  let offset = calstep*(trips[0] - vref_set)/(trips[0] - trips[1])
  let offset_mv = offset*1000
  echo "offset_mv = $&offset_mv"
else
  echo "reference ramp did not bracket the comparator trip"
end
.endc

.end
