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
.param t1       = {t0+360n}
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

* The latch runs as in the sequencer, high for 10 ns of each 20 ns cycle
* from 110 ns after each start. Its rising edge meets the end of PH2 and PH1
* in turn.
VLATCH0  latch_first  0           pulse(0 {vdd} {t0+110n} 0.2n 0.2n 9.8n 20n 12)
VLATCH1  latch_source latch_first pulse(0 {vdd} {t1+110n} 0.2n 0.2n 9.8n 20n 12)
RLATCH   latch_source latch 50

* -----------------------------------------------------------------------------
* Reference search
* -----------------------------------------------------------------------------

* The DAC reference sits at VREF while the clamp and HOLD sample. Once HOLD
* is open, two interleaved binary searches move it, and CMPP alone through
* the zero-code array, towards the comparator's trip. Search A takes the
* decisions at the end of PH2 and search B those at the end of PH1, since
* the trip differs by about 0.8 mV of VREF between the two. Each search
* spans 28 mV of VREF, about 5 mV either side of the input-referred trip,
* and its six decisions close on 0.44 mV of VREF (0.15 mV at the input).
* The second conversion's searches are centred 12 mV lower, the trip shift
* that the 4 mV calibration step gave in a nominal run on the extracted
* core.
.param span     = 28m
.param shift    = 12m
.param decide0  = {t0+120.5n}
.param decide1  = {t1+120.5n}

* A strobe takes its decision 0.3 ns after the latch has fallen, while the
* SR latch holds it. It stays high, so that its step stays in its search,
* until the next conversion samples. The last decision of each search moves
* nothing. SELECT hands the reference to search B for its decisions.
VDECA0   strobe_a0 0 pwl(0 0 {decide0}       0 {decide0+0.1n}       {vdd} {t1-5n} {vdd} {t1-4.9n} 0
+                      {decide1}       0 {decide1+0.1n}       {vdd})
VDECA1   strobe_a1 0 pwl(0 0 {decide0+40n}   0 {decide0+40n+0.1n}   {vdd} {t1-5n} {vdd} {t1-4.9n} 0
+                      {decide1+40n}   0 {decide1+40n+0.1n}   {vdd})
VDECA2   strobe_a2 0 pwl(0 0 {decide0+80n}   0 {decide0+80n+0.1n}   {vdd} {t1-5n} {vdd} {t1-4.9n} 0
+                      {decide1+80n}   0 {decide1+80n+0.1n}   {vdd})
VDECA3   strobe_a3 0 pwl(0 0 {decide0+120n}  0 {decide0+120n+0.1n}  {vdd} {t1-5n} {vdd} {t1-4.9n} 0
+                      {decide1+120n}  0 {decide1+120n+0.1n}  {vdd})
VDECA4   strobe_a4 0 pwl(0 0 {decide0+160n}  0 {decide0+160n+0.1n}  {vdd} {t1-5n} {vdd} {t1-4.9n} 0
+                      {decide1+160n}  0 {decide1+160n+0.1n}  {vdd})
VDECB0   strobe_b0 0 pwl(0 0 {decide0+20n}   0 {decide0+20n+0.1n}   {vdd} {t1-5n} {vdd} {t1-4.9n} 0
+                      {decide1+20n}   0 {decide1+20n+0.1n}   {vdd})
VDECB1   strobe_b1 0 pwl(0 0 {decide0+60n}   0 {decide0+60n+0.1n}   {vdd} {t1-5n} {vdd} {t1-4.9n} 0
+                      {decide1+60n}   0 {decide1+60n+0.1n}   {vdd})
VDECB2   strobe_b2 0 pwl(0 0 {decide0+100n}  0 {decide0+100n+0.1n}  {vdd} {t1-5n} {vdd} {t1-4.9n} 0
+                      {decide1+100n}  0 {decide1+100n+0.1n}  {vdd})
VDECB3   strobe_b3 0 pwl(0 0 {decide0+140n}  0 {decide0+140n+0.1n}  {vdd} {t1-5n} {vdd} {t1-4.9n} 0
+                      {decide1+140n}  0 {decide1+140n+0.1n}  {vdd})
VDECB4   strobe_b4 0 pwl(0 0 {decide0+180n}  0 {decide0+180n+0.1n}  {vdd} {t1-5n} {vdd} {t1-4.9n} 0
+                      {decide1+180n}  0 {decide1+180n+0.1n}  {vdd})

VSELECT0 select_first 0            pulse(0 1 {decide0} 0.1n 0.1n 19.9n 40n 6)
VSELECT1 select       select_first pulse(0 1 {decide1} 0.1n 0.1n 19.9n 40n 6)

ASEARCH  [comp strobe_a0 strobe_a1 strobe_a2 strobe_a3 strobe_a4
+              strobe_b0 strobe_b1 strobe_b2 strobe_b3 strobe_b4]
+        [comp_d strobe_a0_d strobe_a1_d strobe_a2_d strobe_a3_d strobe_a4_d
+                strobe_b0_d strobe_b1_d strobe_b2_d strobe_b3_d strobe_b4_d]  search_in
ADECA0   comp_d strobe_a0_d NULL NULL high_a0_d NULL decision
ADECA1   comp_d strobe_a1_d NULL NULL high_a1_d NULL decision
ADECA2   comp_d strobe_a2_d NULL NULL high_a2_d NULL decision
ADECA3   comp_d strobe_a3_d NULL NULL high_a3_d NULL decision
ADECA4   comp_d strobe_a4_d NULL NULL high_a4_d NULL decision
ADECB0   comp_d strobe_b0_d NULL NULL high_b0_d NULL decision
ADECB1   comp_d strobe_b1_d NULL NULL high_b1_d NULL decision
ADECB2   comp_d strobe_b2_d NULL NULL high_b2_d NULL decision
ADECB3   comp_d strobe_b3_d NULL NULL high_b3_d NULL decision
ADECB4   comp_d strobe_b4_d NULL NULL high_b4_d NULL decision
AHIGH    [high_a0_d high_a1_d high_a2_d high_a3_d high_a4_d
+         high_b0_d high_b1_d high_b2_d high_b3_d high_b4_d]
+        [high_a0 high_a1 high_a2 high_a3 high_a4
+         high_b0 high_b1 high_b2 high_b3 high_b4]           search_out
.model search_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model decision   d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model search_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* Each decision that reads CMPP above CMPN lowers its search's reference by
* its weight, and each other one raises it.
VCENTER  center 0 pwl(0 {vref} {t1+95n} {vref} {t1+96n} {vref-shift})
BREF     vref_source 0 v = v(center)
+        + (1-v(select))*({span/4} *v(strobe_a0)/{vdd}*(1-2*v(high_a0))
+                       + {span/8} *v(strobe_a1)/{vdd}*(1-2*v(high_a1))
+                       + {span/16}*v(strobe_a2)/{vdd}*(1-2*v(high_a2))
+                       + {span/32}*v(strobe_a3)/{vdd}*(1-2*v(high_a3))
+                       + {span/64}*v(strobe_a4)/{vdd}*(1-2*v(high_a4)))
+        + v(select)*    ({span/4} *v(strobe_b0)/{vdd}*(1-2*v(high_b0))
+                       + {span/8} *v(strobe_b1)/{vdd}*(1-2*v(high_b1))
+                       + {span/16}*v(strobe_b2)/{vdd}*(1-2*v(high_b2))
+                       + {span/32}*v(strobe_b3)/{vdd}*(1-2*v(high_b3))
+                       + {span/64}*v(strobe_b4)/{vdd}*(1-2*v(high_b4)))
RREF     vref_source vref_dac 50

.csparam vref_set = {vref}
.csparam vdd_set  = {vdd}
.csparam calstep  = {dvcal}

.tran 0.1n {t1+350n} 0 0.2n

* -----------------------------------------------------------------------------
* Search record
* -----------------------------------------------------------------------------

* benches/measure/offset_trip.py takes the trips from the latch edges.
* ngspice runs the whole deck at trtol 1, against 7 without the search's
* XSPICE elements. At 7 the trips moved by up to one grid step.
.control
set num_threads=1
save v(latch) v(comp) v(vref_dac)
run
write offset.raw v(latch) v(comp) v(vref_dac)
echo "vdd $&vdd_set" > offset.txt
echo "vref $&vref_set" >> offset.txt
echo "calstep $&calstep" >> offset.txt
echo "decisions 12" >> offset.txt
echo "searches 2" >> offset.txt
.endc

.end
