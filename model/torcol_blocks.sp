* =============================================================================
* torcol_blocks.sp          Block runs for the channel model's parameters
* =============================================================================

.include benches/parts/torcol_bench_bias.spice

* -----------------------------------------------------------------------------
* Timing and inputs
* -----------------------------------------------------------------------------

* The bias wakes at ton. Two conversions follow once it has settled, the
* first with a small and the second with a large column step, and the DAC
* bits are set one at a time, MSB first, 20 ns apart, once the second
* conversion's HOLD has opened.
.param ton    = 10n
.param t0     = 600n
.param t1     = {t0+200n}
.param tstop  = {t1+220n}
.param vcol   = 0.5
.param dvlow  = 8m
.param dvhigh = 56m
.param vref   = 0.092

.csparam power_time = {ton}
.csparam first      = {t0}
.csparam second     = {t1}
.csparam stop_time  = {tstop}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

VDD      vdd          0      {vdd}
VPWRSRC  pwr_source   0      pwl(0 0 {ton} 0 {ton+0.2n} {vdd})
RPWR     pwr_source   pwr_on 50
XIBIAS   ibias        0      torcol_bench_bias
XBIAS    vdd 0 ibias pwr_on col vbn vbnc vbp vbpc vbcol vcm vcmc
+        torcol_bias
VREFSRC  vref_source  0      {vref}
RREF     vref_source  vref   50

* -----------------------------------------------------------------------------
* Core, DAC and comparator
* -----------------------------------------------------------------------------

XCDS     vdd 0 col vstep cmpp cmpn vcm vcmc vbn vbnc vbp vbpc
+        az clamp hold ph1 ph2 test                          torcol_cds
XDAC     vdd 0 vref cmpp cmpn b4 b3 b2 b1 b0                 torcol_dac
XCOMP    vdd 0 cmpp cmpn 0 comp comp_n                       torcol_comp
XLOADC   comp   0 cparasitic c=5f
XLOADCN  comp_n 0 cparasitic c=5f

* -----------------------------------------------------------------------------
* Column
* -----------------------------------------------------------------------------

* The column rises by the conversion's step in the PIXRST window and falls
* back once HOLD has opened, with 1 ns edges.
VCOLSRC  col_source 0 pwl(0 {vcol}
+                         {t0+45n} {vcol} {t0+46n} {vcol+dvlow}
+                         {t0+95n} {vcol+dvlow} {t0+96n} {vcol}
+                         {t1+45n} {vcol} {t1+46n} {vcol+dvhigh})
RCOL     col_source col 50
VSTEP    vstep 0 0
VTEST    test  0 0

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------

* The core waits in AZ from power-on, as in the wake preamble.
VAZ      az_source 0 pwl(0 {vdd} {t0+20n} {vdd} {t0+20.2n} 0
+                        {t1} 0 {t1+0.2n} {vdd} {t1+20n} {vdd} {t1+20.2n} 0)
RAZ      az_source az 50
VCLAMP   clamp_source 0 pwl(0 {vdd} {t0+30n} {vdd} {t0+30.2n} 0
+                        {t1} 0 {t1+0.2n} {vdd} {t1+30n} {vdd} {t1+30.2n} 0)
RCLAMP   clamp_source clamp 50
VHOLD    hold_source 0 pwl(0 {vdd} {t0+90n} {vdd} {t0+90.2n} 0
+                        {t1} 0 {t1+0.2n} {vdd} {t1+90n} {vdd} {t1+90.2n} 0)
RHOLD    hold_source hold 50

* The CMFB phases start at power-on and pause in the 20 ns around HOLD
* opening, as in the sequencer. They stay paused through the DAC steps,
* because each phase pulse kicks the held node by about 0.6 mV, PH1 up and
* PH2 down, and the steps would read it as DAC weight.
VPH1SRC  ph1_source 0 pulse(0 {vdd} {ton} 0.2n 0.2n 9.8n 40n)
VPH2SRC  ph2_source 0 pulse(0 {vdd} {ton+20n} 0.2n 0.2n 9.8n 40n)
VPHEN    ph_enable 0 pwl(0 1 {t0+72n} 1 {t0+72.1n} 0 {t0+92n} 0 {t0+92.1n} 1
+                        {t1+72n} 1 {t1+72.1n} 0)
SPH1     ph1_source ph1 ph_enable 0 phasegate
SPH2     ph2_source ph2 ph_enable 0 phasegate
RPH1LOW  ph1 0 10k
RPH2LOW  ph2 0 10k
.model phasegate sw vt=0.5 vh=0.1 ron=50 roff=1e12

* -----------------------------------------------------------------------------
* DAC bits
* -----------------------------------------------------------------------------

VB4      b4 0 pwl(0 0 {t1+110n} 0 {t1+110.2n} {vdd})
VB3      b3 0 pwl(0 0 {t1+130n} 0 {t1+130.2n} {vdd})
VB2      b2 0 pwl(0 0 {t1+150n} 0 {t1+150.2n} {vdd})
VB1      b1 0 pwl(0 0 {t1+170n} 0 {t1+170.2n} {vdd})
VB0      b0 0 pwl(0 0 {t1+190n} 0 {t1+190.2n} {vdd})

* A shunt of 1 TOhm on every node lets the power-down operating point
* converge at slow. It draws 1 pA per volt.
.option rshunt=1e12

.tran 0.1n {tstop} 0 0.2n

* -----------------------------------------------------------------------------
* Record
* -----------------------------------------------------------------------------

* model/torcol_parameters.py reads the record on a 0.1 ns grid.
.control
set num_threads=1
save v(col) v(cmpp) v(cmpn) v(xcds.out_p) v(xcds.out_n) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vcm) v(vcmc)
run
let tend = time[length(time) - 1]
if tend < stop_time - 1n
  echo "transient ended early at $&tend s"
  quit 1
end
linearize v(col) v(cmpp) v(cmpn) v(xcds.out_p) v(xcds.out_n) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vcm) v(vcmc)
set wr_singlescale
set wr_vecnames
wrdata blocks.txt v(col) v(cmpp) v(cmpn) v(xcds.out_p) v(xcds.out_n) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vcm) v(vcmc)
echo "power $&power_time" > blocks_times.txt
echo "first $&first" >> blocks_times.txt
echo "second $&second" >> blocks_times.txt
.endc

.end
