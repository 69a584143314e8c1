* =============================================================================
* torcol_blocks.sp          Block runs for the channel model's parameters
* =============================================================================

.include benches/parts/torcol_bench_bias.spice

* -----------------------------------------------------------------------------
* Timing and inputs
* -----------------------------------------------------------------------------

* The bias wakes at ton. Three conversions follow once it has settled, the
* first with a small and the other two with a large column step, so that
* the third repeats the second after a large conversion. The DAC bits are
* set one at a time, MSB first, 20 ns apart, once the third conversion's
* HOLD has opened.
.param ton    = 10n
.param t0     = 600n
.param t1     = {t0+200n}
.param t2     = {t1+200n}
.param tstop  = {t2+220n}
.param vcol   = 0.5
.param dvlow  = 8m
.param dvhigh = 56m
.param vref   = 0.092

.csparam power_time = {ton}
.csparam first      = {t0}
.csparam second     = {t1}
.csparam third      = {t2}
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
* back in the window of the next hit, with 1 ns edges, so that the
* outputs stand still while each held node is read.
VCOLSRC  col_source 0 pwl(0 {vcol}
+                         {t0+45n} {vcol} {t0+46n} {vcol+dvlow}
+                         {t0+165n} {vcol+dvlow} {t0+166n} {vcol}
+                         {t1+45n} {vcol} {t1+46n} {vcol+dvhigh}
+                         {t1+165n} {vcol+dvhigh} {t1+166n} {vcol}
+                         {t2+45n} {vcol} {t2+46n} {vcol+dvhigh})
RCOL     col_source col 50
VSTEP    vstep 0 0
VTEST    test  0 0

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------

* The core waits in AZ from power-on, as in the wake preamble.
VAZ      az_source 0 pwl(0 {vdd} {t0+20n} {vdd} {t0+20.2n} 0
+                        {t1} 0 {t1+0.2n} {vdd} {t1+20n} {vdd} {t1+20.2n} 0
+                        {t2} 0 {t2+0.2n} {vdd} {t2+20n} {vdd} {t2+20.2n} 0)
RAZ      az_source az 50
VCLAMP   clamp_source 0 pwl(0 {vdd} {t0+30n} {vdd} {t0+30.2n} 0
+                        {t1} 0 {t1+0.2n} {vdd} {t1+30n} {vdd} {t1+30.2n} 0
+                        {t2} 0 {t2+0.2n} {vdd} {t2+30n} {vdd} {t2+30.2n} 0)
RCLAMP   clamp_source clamp 50
VHOLD    hold_source 0 pwl(0 {vdd} {t0+90n} {vdd} {t0+90.2n} 0
+                        {t1} 0 {t1+0.2n} {vdd} {t1+90n} {vdd} {t1+90.2n} 0
+                        {t2} 0 {t2+0.2n} {vdd} {t2+90n} {vdd} {t2+90.2n} 0)
RHOLD    hold_source hold 50

* The CMFB phases follow the sequencer. Both stay closed from power-on, as
* in power-down and the first cycles of the wake preamble, and then
* alternate every 20 ns from 120 ns, so that each conversion starts on PH1.
* No phase pulses in the cycle before HOLD opens, and the next PH1 comes at
* 100 ns, so the order of the SAR cycles is shifted by one cycle until the
* next conversion. With the pulses 10 ns late and a short PH2 at 70 ns, the
* OTA output at HOLD was left at a later point of its recovery from a phase
* kick than in the channel, and the held node read 0.7 mV high at slow. The
* phases stay paused through the third conversion's DAC steps, because
* each phase pulse kicks the held node by about 0.6 mV, PH1 up and PH2
* down, and the steps would read it as DAC weight.
VSETTLE  settle     0 pwl(0 {vdd} 110n {vdd} 110.2n 0)
VPH1AMP  ph1_amp    0 pulse(0 {vdd} 120n 0.2n 0.2n 9.8n 40n)
VPH2AMP  ph2_amp    0 pulse(0 {vdd} 140n 0.2n 0.2n 9.8n 40n)
VPH1SAR  ph1_sar    0 pulse(0 {vdd} {t0+100n} 0.2n 0.2n 9.8n 40n)
VPH2SAR  ph2_sar    0 pulse(0 {vdd} {t0+120n} 0.2n 0.2n 9.8n 40n)
VAMPEN   amp_enable 0 pwl(0 1 {t0+75n} 1 {t0+75.1n} 0 {t1-5n} 0 {t1-4.9n} 1
+                         {t1+75n} 1 {t1+75.1n} 0 {t2-5n} 0 {t2-4.9n} 1
+                         {t2+75n} 1 {t2+75.1n} 0)
VSAREN   sar_enable 0 pwl(0 0 {t0+95n} 0 {t0+95.1n} 1 {t1-5n} 1 {t1-4.9n} 0
+                         {t1+95n} 0 {t1+95.1n} 1 {t2-5n} 1 {t2-4.9n} 0)
BPH1     ph1 0 v = v(settle) + v(ph1_amp)*v(amp_enable) + v(ph1_sar)*v(sar_enable)
BPH2     ph2 0 v = v(settle) + v(ph2_amp)*v(amp_enable) + v(ph2_sar)*v(sar_enable)

* -----------------------------------------------------------------------------
* DAC bits
* -----------------------------------------------------------------------------

VB4      b4 0 pwl(0 0 {t2+110n} 0 {t2+110.2n} {vdd})
VB3      b3 0 pwl(0 0 {t2+130n} 0 {t2+130.2n} {vdd})
VB2      b2 0 pwl(0 0 {t2+150n} 0 {t2+150.2n} {vdd})
VB1      b1 0 pwl(0 0 {t2+170n} 0 {t2+170.2n} {vdd})
VB0      b0 0 pwl(0 0 {t2+190n} 0 {t2+190.2n} {vdd})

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
echo "third $&third" >> blocks_times.txt
.endc

.end
